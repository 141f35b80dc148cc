import gzip
import json
from pathlib import Path

import pytest

from gialt import flow
from gialt.flow import FlowError

CASES = Path(__file__).parent / "cases"


def timing(name):
    return flow.parse_timing((CASES / f"flow_timing_{name}.rpt").read_text())


def route(name):
    return flow.route_violations(json.loads((CASES / f"flow_route_{name}.json").read_text()))


def test_worst_slacks_over_both_corners():
    slacks, paths = timing("good")
    assert flow.worst_slack(slacks, "setup") == pytest.approx(12.5)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(4.5)
    assert flow.derate_percent(paths) == pytest.approx(5.0, abs=1e-6)


def test_worst_picked_with_the_corners_swapped():
    slacks, paths = timing("swapped")
    assert flow.worst_slack(slacks, "setup") == pytest.approx(12.5)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(4.5)

    # 4.5% late on the slow setup path and 4.0% early on the fast hold path
    assert flow.derate_percent(paths) == pytest.approx(4.0, abs=1e-6)


def test_derate_measured_not_echoed():
    assert flow.derate_percent(timing("no_derate")[1]) == pytest.approx(0.0, abs=1e-9)


def test_early_derate_above_one_counts_negative():
    assert flow.derate_percent(timing("early_reversed")[1]) == pytest.approx(-5.0, abs=1e-6)


def test_route_violations_counted():
    assert route("clean") == 0
    assert route("violations") == 7


@pytest.mark.parametrize("name, message", [
    ("garbled", "unparsed line"),
    ("truncated", "no end line"),
    ("missing_slack", "lacks setup fast"),
    ("other_path", "not the path timed"),
    ("ns", "not in ps"),
    ("nan", "not finite"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        timing(name)


def test_path_without_delay_fails():
    with pytest.raises(FlowError, match="no delay to derate"):
        flow.derate_percent(timing("empty_path")[1])


@pytest.mark.parametrize("name", ["missing", "text"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowError, match="drc_errors"):
        route(name)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert " = " not in captured.out


def step(name):
    return flow.step_time((CASES / f"flow_step_{name}.log").read_text(), name)


def test_step_time_read_from_its_log():
    wall, cpu = step("route")
    assert wall == pytest.approx(548.55)
    assert cpu == pytest.approx(1283.01)


def test_step_time_over_an_hour():
    wall, cpu = step("hours")
    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(7013.0)


@pytest.mark.parametrize("name, message", [
    ("crashed", "0 time lines"),
    ("twice", "2 time lines"),
    ("garbled", "not a number"),
])
def test_bad_step_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        step(name)


def test_step_times_in_step_order(tmp_path):
    (tmp_path / "5_2_route.log").write_text((CASES / "flow_step_route.log").read_text())
    (tmp_path / "1_synth.log").write_text((CASES / "flow_step_hours.log").read_text())
    (tmp_path / "5_3_fillcell.tmp.log").write_text("unfinished step\n")
    (tmp_path / "gialt_timing.log").write_text("no time line\n")
    steps = flow.step_times(tmp_path)
    assert [name for name, _, _ in steps] == ["1_synth", "5_2_route"]

    table = tmp_path / "steps.txt"
    flow.write_step_times(steps, table)
    assert table.read_text().splitlines()[-1] == "total 4272.1 8296.0"


def test_no_step_log_fails(tmp_path):
    with pytest.raises(FlowError, match="no step log"):
        flow.step_times(tmp_path)


def liberty_cell():
    return (CASES / "flow_liberty_cell.lib").read_text()


def test_internal_power_left_out():
    text = liberty_cell()
    kept = flow.without_internal_power(text, "cell")
    assert "internal_power" not in kept and "rise_power" not in kept and "fall_power" not in kept
    assert "0.21" not in kept and "0.11" not in kept

    # every other line stays, in its order
    assert len(kept.splitlines()) == len(text.splitlines()) - 15
    lines = text.splitlines()
    timing = lines.index('      timing () {')
    assert kept.splitlines()[-13:-3] == lines[timing - 4:timing - 1] + lines[timing:timing + 7]
    assert "cell_leakage_power : 1153.2;" in kept and 'when : "A";' in kept
    assert kept.count("{") == kept.count("}") == 7


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("      internal_power () { related_pin", "      internal_power ()\n{ related_pin"),
     "does not open"),
    (lambda text: text.split('values ("0.21, 0.22");')[0], "ends inside"),
    (lambda text: text.rsplit("}", 1)[0], "leaves 1 groups open"),
    (lambda text: text.replace('values ("0.13, 0.14");', 'values ("0.13, 0.14"); } }'), "closes more"),
])
def test_garbled_liberty_fails(change, message):
    with pytest.raises(FlowError, match=message):
        flow.without_internal_power(change(liberty_cell()), "cell")


def test_liberty_written_plain_and_from_gzip(tmp_path):
    plain = tmp_path / "kit/plain_cell.lib"
    packed = tmp_path / "kit/packed_cell.lib.gz"
    plain.parent.mkdir()
    plain.write_text(liberty_cell())
    packed.write_bytes(gzip.compress(liberty_cell().replace("INVx1_TEST", "INVx2_TEST").encode()))
    written = flow.write_liberty([plain, packed], tmp_path / "out")
    assert [path.name for path in written] == ["plain_cell.lib", "packed_cell.lib"]
    assert "INVx2_TEST" in written[1].read_text() and "internal_power" not in written[1].read_text()
    assert written[0].read_text() == flow.without_internal_power(liberty_cell(), "cell")


def test_bad_liberty_source_fails(tmp_path):
    with pytest.raises(FlowError, match="names no Liberty"):
        flow.write_liberty([], tmp_path / "out")
    with pytest.raises(FileNotFoundError):
        flow.write_liberty([tmp_path / "missing.lib"], tmp_path / "out")
    (tmp_path / "notes.lib").write_text("cell (A) { }\n")
    with pytest.raises(FlowError, match="not a Liberty library"):
        flow.write_liberty([tmp_path / "notes.lib"], tmp_path / "out")
    (tmp_path / "a").mkdir()
    (tmp_path / "a/same.lib").write_text(liberty_cell())
    (tmp_path / "same.lib.gz").write_bytes(gzip.compress(liberty_cell().encode()))
    with pytest.raises(FlowError, match="two Liberty files"):
        flow.write_liberty([tmp_path / "a/same.lib", tmp_path / "same.lib.gz"], tmp_path / "out")


def test_make_variable_read(monkeypatch):
    printed = "make[1]: Entering directory\nGIALT_KIT_LIBERTY: /kit/a_SS.lib.gz /kit/b_FF.lib\n"
    monkeypatch.setattr(flow.subprocess, "run",
                        lambda *args, **kwargs: flow.subprocess.CompletedProcess(args, 0, printed, ""))
    assert flow.make_variable("/flow", "/work", flow.KIT_LIBERTY) == ["/kit/a_SS.lib.gz", "/kit/b_FF.lib"]


@pytest.mark.parametrize("code, printed", [(2, "GIALT_KIT_LIBERTY: /kit/a.lib\n"), (0, "nothing\n"),
                                           (0, "GIALT_KIT_LIBERTY: a\nGIALT_KIT_LIBERTY: b\n")])
def test_make_variable_unread_fails(monkeypatch, code, printed):
    monkeypatch.setattr(flow.subprocess, "run",
                        lambda *args, **kwargs: flow.subprocess.CompletedProcess(args, code, printed, "no rule"))
    with pytest.raises(FlowError, match="could not print GIALT_KIT_LIBERTY"):
        flow.make_variable("/flow", "/work", flow.KIT_LIBERTY)
