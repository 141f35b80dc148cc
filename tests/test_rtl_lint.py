import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parents[1] / "rtl"


def sources():
    names = (RTL / "files.f").read_text().split()
    assert sorted(names) == sorted(path.name for path in RTL.glob("*.sv")), "rtl/files.f misses a source"
    return [str(RTL / name) for name in names]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


def test_icarus_compiles_without_warning(tmp_path):
    tool("iverilog")
    (tmp_path / "logic.f").write_text("\n".join(["+timescale+1ps/1ps", *sources()]) + "\n")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gialt_logic", "-o", "logic.vvp", "-c", "logic.f"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert not (result.stdout + result.stderr).strip()


def test_verilator_lint_is_clean():
    tool("verilator")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "gialt_logic", *sources()],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr
