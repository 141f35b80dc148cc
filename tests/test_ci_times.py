import json
import os

import pytest

from gialt import ci_times
from gialt.ci_times import TimesError


def make_run(root, name, start, end):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && bench\n")
    (folder / "command.log").write_text("figure = 1\n")
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))
    return folder


def test_stat_line_gives_cpu_and_start():
    # utime 250 and stime 50 ticks at 100 a second, start at tick 7000; the name holds a space and a bracket
    fields = ["S"] + ["0"] * 10 + ["250", "50"] + ["0"] * 6 + ["7000"] + ["0"] * 10
    line = "1234 (ngspice (b) x) " + " ".join(fields)
    assert ci_times.process_cpu(line, ticks=100) == (3.0, 7000)
    with pytest.raises(TimesError):
        ci_times.process_cpu("1234 (ngspice) S 1 2", ticks=100)


def test_run_folder_is_read_from_the_environment():
    assert ci_times.run_folder_of(b"HOME=/x\0SIGNOFF_DIR=/a/spec/lane/tt\0PATH=/bin\0") == "/a/spec/lane/tt"
    assert ci_times.run_folder_of(b"HOME=/x\0PATH=/bin\0") is None


def test_totals_add_every_process_of_a_folder():
    seen = {(1, 10): ("/a", 2.0), (2, 11): ("/a", 3.5), (1, 99): ("/b", 1.0)}
    assert ci_times.totals(seen) == {"/a": 5.5, "/b": 1.0}


def test_table_orders_runs_by_start_and_gives_minutes(tmp_path):
    make_run(tmp_path, "spec/lane/tt", 1000.0, 1000.0 + 25 * 60)
    make_run(tmp_path, "spec/dcc/ss", 1000.0 + 120, 1000.0 + 120 + 6 * 60)
    found = ci_times.runs(tmp_path)
    (tmp_path / "cpu.json").write_text(json.dumps({str(tmp_path / "spec/lane/tt"): 1440.0, "/elsewhere/run": 9.0}))
    cpu = ci_times.read_cpu(tmp_path / "cpu.json", tmp_path)
    assert cpu == {"spec/lane/tt": 1440.0}
    lines = ci_times.table(found, cpu)
    rows = [line.split() for line in lines[3:-1]]
    assert rows[0] == ["spec/lane/tt", "0.0", "25.0", "24.0"]
    assert rows[1] == ["spec/dcc/ss", "2.0", "6.0", "not", "sampled"]
    later = ci_times.table(found, cpu, origin=1000.0 - 60)
    assert later[3].split()[1:3] == ["1.0", "25.0"]


def test_run_without_its_end_or_folder_without_runs_fails(tmp_path):
    with pytest.raises(TimesError, match="no bench run"):
        ci_times.runs(tmp_path)
    folder = make_run(tmp_path, "spec/model/tt", 1000.0, 1100.0)
    (folder / "command.log").unlink()
    with pytest.raises(TimesError, match="did not end"):
        ci_times.runs(tmp_path)


@pytest.mark.parametrize("text", ["not json", "[1, 2]", '{"/a": -3}', '{"/a": "ten"}'])
def test_garbled_cpu_record_fails(tmp_path, text):
    (tmp_path / "cpu.json").write_text(text)
    with pytest.raises(TimesError):
        ci_times.read_cpu(tmp_path / "cpu.json", tmp_path)


def test_missing_cpu_record_fails(tmp_path):
    with pytest.raises(TimesError):
        ci_times.read_cpu(tmp_path / "none.json", tmp_path)
