import os
import stat

import pytest

from gialt import spice
from gialt.measure import MeasureError

DECK = "* deck\n.control\nset num_threads=1\n.endc\n.end\n"


def fake_command(tmp_path, monkeypatch, name, body):
    """A shell script of this name first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    script = bin_dir / name
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that writes the log text of FAKE_LOG (or none) and exits with FAKE_EXIT."""
    fake_command(tmp_path, monkeypatch, "ngspice",
                 '[ -n "$FAKE_LOG" ] && printf "%s\\n" "$FAKE_LOG" > "$3"\nexit "${FAKE_EXIT:-0}"\n')
    monkeypatch.setenv("FAKE_EXIT", "0")
    return monkeypatch


def test_clean_log_is_returned(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_LOG", "Circuit: deck\nNo. of Data Rows : 10")
    assert "No. of Data Rows" in spice.run(tmp_path / "run", "deck", DECK)


def test_error_line_fails(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_LOG", "Error: unknown model nmos_slvt")
    with pytest.raises(MeasureError, match="unknown model"):
        spice.run(tmp_path / "run", "deck", DECK)


def test_missing_log_fails(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_LOG", "")
    with pytest.raises(MeasureError, match="ngspice failed"):
        spice.run(tmp_path / "run", "deck", DECK)


def test_exit_code_fails(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_LOG", "Circuit: deck")
    fake_ngspice.setenv("FAKE_EXIT", "1")
    with pytest.raises(MeasureError, match="exit 1"):
        spice.run(tmp_path / "run", "deck", DECK)


def test_judge_replaces_the_pattern(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_LOG", "Warning: singular matrix\ngmin stepping completed")
    with pytest.raises(MeasureError, match="singular matrix"):
        spice.run(tmp_path / "run", "deck", DECK)
    assert "stepping" in spice.run(tmp_path / "run", "deck", DECK, judge=lambda log: [])
    with pytest.raises(MeasureError, match="judged"):
        spice.run(tmp_path / "run", "deck", DECK, judge=lambda log: ["judged bad"])


def test_missing_output_and_thread_setting_fail(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_LOG", "Circuit: deck")
    with pytest.raises(MeasureError, match="missing wave.txt"):
        spice.run(tmp_path / "run", "deck", DECK, ["wave.txt"])
    with pytest.raises(MeasureError, match="num_threads"):
        spice.run(tmp_path / "run", "deck", "* deck\n.end\n")


def test_signoff_sim_line_log_and_exit(tmp_path, monkeypatch):
    fake_command(tmp_path, monkeypatch, "signoff", 'echo "ran in $(pwd)"\necho "complaint" >&2\nexit 3\n')
    log = tmp_path / "logs/sim.log"

    code = spice.signoff_sim(["lane", "dcc"], ("tt", "ff"), tmp_path / "out", 2, log, ["wire_loads=a.sp"])

    lines = log.read_text().splitlines()
    assert code == 3
    assert lines[0] == (f"signoff sim signoff/gialt.toml lane dcc --corner tt,ff -j 2 -D wire_loads=a.sp "
                        f"--out {tmp_path / 'out'}")
    assert lines[1:] == [f"ran in {spice.ROOT}", "complaint"]


# logs of a singular start
RECOVERED = """Using SPARSE 1.3 as Direct Linear Solver
Warning: singular matrix:  check nodes n.xdetector.xcomparator.nclear_na#t and xdetector.xcomparator.held

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_a_singular_start_that_gmin_stepping_resolves_is_no_failure():
    assert spice.recovered(RECOVERED) == []


@pytest.mark.parametrize("log", [
    RECOVERED.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed"),
    RECOVERED + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n",
    "Error: no such vector held\n",
])
def test_other_log_failures_remain(log):
    assert spice.recovered(log)



SWEEP = """Using SPARSE 1.3 as Direct Linear Solver
Warning: singular matrix:  check node n.xfe.xpre_tap.nunit_s4_11#t
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 8
"""


def test_a_sweep_point_that_gmin_stepping_resolves_is_no_failure():
    assert spice.recovered(SWEEP) == []
    assert spice.recovered(SWEEP.replace("Note: Dynamic gmin stepping completed\n", "")) != []
