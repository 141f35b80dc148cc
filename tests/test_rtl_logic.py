import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "cases" / "rtl_logic_tb.sv"
FAULT = ROOT / "tests" / "faults" / "fault_main_tap_not_reduced.patch"

STATUS_TRAINED = 0b011_111
STATUS_DUTY_FAILED = 0b011_101
STATUS_SWING_FAILED = 0b011_011
DCC_TIMEOUT_AND_RANGE = 0b00110
SWING_TIMEOUT_AND_RANGE = 0b11000

# steps in cycles with the reset registers: comparisons of 64 + 7 and 32 + 7 cycles,
# the start and the division
DCC_SEARCH = 2 * (7 + 8) * 71 + 7 + 2
SWING_SEARCH = 2 * (6 + 8) * 39 + 6 + 2
DCC_TIMEOUT = 4 * (7 + 8 + 1) * 71
SWING_TIMEOUT = 4 * (6 + 8 + 1) * 39


def build(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    sources = [str(rtl / name) for name in (rtl / "files.f").read_text().split()]
    (folder / "bench.f").write_text("\n".join(["+timescale+1ps/1ps", *sources, str(BENCH)]) + "\n")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "bench.vvp", "-c", "bench.f"],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    return folder / "bench.vvp"


def run(program, **arguments):
    """Run the bench and return its "name = value" lines."""
    command = ["vvp", "-n", str(program)] + [f"+{name}={value}" for name, value in arguments.items()]
    result = subprocess.run(command, cwd=program.parent, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "bench time-out" not in result.stdout, result.stdout
    values = dict(re.findall(r"^(\w+) = (.+)$", result.stdout, re.MULTILINE))
    assert values, result.stdout + result.stderr
    return values


def taps(text):
    return tuple(int(value) for value in text.split())


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build(RTL, tmp_path_factory.mktemp("logic"))


def test_reset_leaves_no_unknown_output(bench):
    values = run(bench, mode="reset")
    assert values["unknown"] == "0"
    assert values["step"] == "1"


def test_training_cancels_the_comparator_offsets(bench):
    values = run(bench, mode="train")
    assert int(values["status"]) == STATUS_TRAINED
    assert int(values["flags"]) == 0
    assert int(values["dcc_code"]) == 70
    assert int(values["tail_code"]) == 21
    assert (int(values["main"]), int(values["main_read"])) == (2, 44)
    assert int(values["duty_cycles"]) == DCC_SEARCH
    assert int(values["swing_cycles"]) == SWING_SEARCH


@pytest.mark.parametrize("offset", ["2.0", "-2.0"])
def test_mean_of_two_half_codes_rounds_up(bench, offset):
    # dither means of 68.5 and 72.5 give 70.5
    values = run(bench, mode="train", dcc_target="70.3", dcc_offset=offset)
    assert int(values["dcc_code"]) == 71


@pytest.mark.parametrize("target, offset, code", [("140", "0", 127), ("-5", "0", 0), ("64", "70", 0)])
def test_duty_out_of_reach_ends_in_a_flagged_timeout(bench, target, offset, code):
    values = run(bench, mode="train", dcc_target=target, dcc_offset=offset)
    assert int(values["flags"]) == DCC_TIMEOUT_AND_RANGE
    assert int(values["status"]) == STATUS_DUTY_FAILED
    assert int(values["dcc_code"]) == code
    assert int(values["tail_code"]) == 21
    assert int(values["duty_cycles"]) == DCC_TIMEOUT >= 2 * DCC_SEARCH
    assert int(values["swing_cycles"]) == SWING_SEARCH


def test_swing_out_of_reach_ends_in_a_flagged_timeout(bench):
    values = run(bench, mode="train", tail_target="70")
    assert int(values["flags"]) == SWING_TIMEOUT_AND_RANGE
    assert int(values["status"]) == STATUS_SWING_FAILED
    assert int(values["tail_code"]) == 63
    assert int(values["dcc_code"]) == 70
    assert int(values["swing_cycles"]) == SWING_TIMEOUT >= 2 * SWING_SEARCH


def test_retrain_runs_the_loops_again(bench):
    values = run(bench, mode="retrain")
    assert int(values["status"]) == STATUS_TRAINED
    assert int(values["dcc_code"]) == 40


def test_tap_writes_keep_main_and_the_limit(bench):
    values = run(bench, mode="taps")
    assert taps(values["pre_5"]) == (2, 18, 2)
    assert int(values["flags_after_pre_5"]) == 1
    assert taps(values["pre_4"]) == (4, 18, 0)
    assert taps(values["post_22"]) == (4, 18, 0)
    assert int(values["flags_after_preset_3"]) == 1
    assert taps(values["preset_off"]) == (0, 0, 22)
    assert taps(values["preset_18db"]) == (1, 21, 0)
    assert taps(values["preset_1m"]) == (2, 18, 2)
    assert taps(values["post_22_alone"]) == (0, 22, 0)


def test_user_words_leave_in_order(bench):
    result = subprocess.run(["vvp", "-n", str(bench), "+mode=word"], cwd=bench.parent,
                            capture_output=True, text=True, timeout=120)
    rows = re.findall(r"^plane ([01]{8}) ([01])$", result.stdout, re.MULTILINE)
    assert len(rows) == 64, result.stdout
    assert re.search(r"^capture_after_rise = 1000$", result.stdout, re.MULTILINE), result.stdout

    # a word leaves in the four cycles after its load cycle, word bit 0 first
    start = next(index for index, (_, load) in enumerate(rows) if load == "1") + 1
    bits = [int(bit) for plane, _ in rows[start:start + 48] for bit in reversed(plane)]
    words = [sum(bit << i for i, bit in enumerate(bits[32 * n:32 * n + 32])) for n in range(len(bits) // 32)]
    first = words[0] * pow(0x9E3779B9, -1, 1 << 32) % (1 << 32)
    assert words == [(first + n) * 0x9E3779B9 % (1 << 32) for n in range(len(words))]


def test_planted_fault_applies_and_is_seen(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    shutil.copytree(RTL, tmp_path / "rtl")
    for dry_run in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", *dry_run, "-i", str(FAULT)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "sim").mkdir()
    values = run(build(tmp_path / "rtl", tmp_path / "sim"), mode="taps")
    assert taps(values["pre_4"]) == (4, 18, 22)
