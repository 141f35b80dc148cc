import json
import os
from pathlib import Path

import cocotb

from verif.harness import bring_up


@cocotb.test()
async def train(dut):
    params = json.loads(Path(os.environ["GIALT_PARAMS"]).read_text())
    limit = int(os.environ["GIALT_CYCLE_LIMIT"]) or None
    lane, result = await bring_up(dut, params, preset=os.environ["GIALT_PRESET"], cycle_limit=limit)
    Path(os.environ["GIALT_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
