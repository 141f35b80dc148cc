import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gialt.prbs import prbs7, prbs31

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "rtl_prbs_tb.sv"
SOURCE = ROOT / "rtl" / "prbs.sv"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    folder = tmp_path_factory.mktemp("prbs")
    (folder / "bench.f").write_text(f"+timescale+1ps/1ps\n{SOURCE}\n{BENCH}\n")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "bench.vvp", "-c", "bench.f"],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    return folder / "bench.vvp"


def words(bench, count, switch_at=-1, back_at=-1):
    result = subprocess.run(["vvp", "-n", str(bench), f"+count={count}", f"+switch_at={switch_at}",
                             f"+back_at={back_at}"],
                            cwd=bench.parent, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^word ([0-9a-f]{8})$", result.stdout, re.MULTILINE)
    assert len(found) == count, result.stdout
    return [int(text, 16) for text in found]


def serial(values):
    return np.array([(value >> bit) & 1 for value in values for bit in range(32)], dtype=np.uint8)


def test_prbs7_words_send_bit_0_first(bench):
    values = words(bench, 40)
    assert values[0] == 0x4F143040
    assert np.array_equal(serial(values), prbs7(32 * 40))


def test_prbs31_restarts_from_its_seed(bench):
    # the word taken at the load with the change is still PRBS-7
    values = words(bench, 80, switch_at=2)
    assert np.array_equal(serial(values[:3]), prbs7(96))
    assert values[3] == 0x70000000
    assert np.array_equal(serial(values[3:]), prbs31(32 * 77))


def test_prbs7_restarts_after_prbs31(bench):
    values = words(bench, 20, switch_at=2, back_at=9)
    assert np.array_equal(serial(values[3:10]), prbs31(32 * 7))
    assert np.array_equal(serial(values[10:]), prbs7(32 * 10))
