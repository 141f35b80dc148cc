import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl" / "synth.ys"

LATCH = re.compile(r"\$_DLATCH\w*|\$a?dlatch\b")
DRIVERS = re.compile(r"multiple (conflicting )?drivers|multiply driven|driven more than once|"
                     r"multiple continuous assignments", re.IGNORECASE)
WARNING = re.compile(r"^(warning|error)\b.*$", re.IGNORECASE | re.MULTILINE)


def synthesise(script, folder, top="gialt_logic"):
    """Run a yosys script; return every problem found in its exit code and log."""
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not installed")
    log = Path(folder) / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], cwd=Path(script).parent,
                            capture_output=True, text=True, timeout=600)
    text = (log.read_text() if log.is_file() else "") + result.stdout + result.stderr

    problems = []
    if result.returncode:
        problems.append(f"yosys exited with {result.returncode}")
    problems += [f"latch cell {name}" for name in sorted(set(LATCH.findall(text)))]
    problems += [line for line in WARNING.findall(text) if DRIVERS.search(line)]
    problems += [line for line in text.splitlines() if DRIVERS.search(line) and line not in problems]
    if f"=== {top} ===" not in text:
        problems.append(f"no cell statistics of {top}")
    return problems


def variant(tmp_path, source, top):
    """The project's script on another design."""
    (tmp_path / "design.sv").write_text(source)
    text = SCRIPT.read_text().replace("-F files.f", "design.sv").replace("gialt_logic", top)
    script = tmp_path / "synth.ys"
    script.write_text(text)
    return script


def test_logic_synthesises_without_latch_or_multiple_driver(tmp_path):
    assert synthesise(SCRIPT, tmp_path) == []


def test_a_latch_is_caught(tmp_path):
    source = """module leaky (input logic enable, input logic d, output logic q);
  always_latch if (enable) q <= d;
endmodule
"""
    problems = synthesise(variant(tmp_path, source, "leaky"), tmp_path, "leaky")
    assert any("latch" in problem or "exited" in problem for problem in problems)


@pytest.mark.parametrize("kind", ["logic", "wire"])
def test_a_second_driver_is_caught(tmp_path, kind):
    source = f"""module doubled (input logic a, input logic b, output {kind} y);
  assign y = a;
  assign y = b;
endmodule
"""
    assert synthesise(variant(tmp_path, source, "doubled"), tmp_path, "doubled") != []


def test_missing_source_fails(tmp_path):
    script = variant(tmp_path, "", "absent")
    (tmp_path / "design.sv").unlink()
    assert synthesise(script, tmp_path, "absent") != []
