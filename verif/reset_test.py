import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

from model.plant import plant_params, read_plant_file
from verif.harness import OUTPUTS, Lane, unknown_bits

ROOT = Path(__file__).resolve().parent.parent


def unknown_outputs(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS if unknown_bits(getattr(dut, name).value)}


@cocotb.test()
async def reset_outputs_known(dut):
    params = plant_params(read_plant_file(ROOT / "tests/cases/plant_tt.json"), 0.5)
    widths = {name: len(getattr(dut, name).value) for name in OUTPUTS}
    assert widths == OUTPUTS, f"gialt_logic's outputs differ from the fixed interface: {widths}"

    # held in reset with clk2g stopped, then running
    # the plant stays out of the loop, so an unknown output is counted and not read
    lane = Lane(dut, params, closed=False)
    lane.start()
    lane.set_reset(0)
    await Timer(2, "ns")
    held = unknown_outputs(dut)

    lane.set_reset(1)
    while lane.clk2g_rises < 8:
        await FallingEdge(dut.clk2g)
    running = unknown_outputs(dut)

    # a bit counts once, though it may be unknown at both checks
    count = 0
    for name, width in OUTPUTS.items():
        for bit in range(width):
            if any(name in seen and seen[name][width - 1 - bit].lower() in "xzuw-" for seen in (held, running)):
                count += 1
    folder = Path(os.environ["GIALT_FIGURES"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset_outputs_known.json").write_text(json.dumps(
        {"unknown_outputs": count, "held": held, "running": running}, indent=1) + "\n")
    assert count == 0, f"{count} output bits unknown: held in reset {held}, running {running}"
