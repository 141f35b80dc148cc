from pathlib import Path

import numpy as np
import pytest

from gialt import datasheet, datasheet_plots
from gialt.datasheet import DatasheetError
from gialt.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"


def lines_of(values_file="datasheet_values.csv", config=CONFIG, values=None):
    name, corners, rows = datasheet.load_config(config)
    values = datasheet.read_values(CASES / values_file) if values is None else values
    return datasheet.table_rows(corners, rows, values, datasheet.read_pending(PENDING, name))


def line(lines, name):
    return next(entry for entry in lines if entry["name"] == name)


def test_known_answers():
    lines = lines_of()
    swing = line(lines, "launch_swing")
    assert swing["corners"] == ["0.397", "0.32", "0.435"]
    assert (swing["limit"], swing["unit"], swing["source"], swing["status"]) == ("0.32 or more", "Vppd", "schematic",
                                                                                  "met")
    assert line(lines, "duty_error (clk_duty 0.45)")["status"] == "met"
    late = line(lines, "duty_error (clk_duty 0.55)")
    assert late["corners"] == ["0.028", "2.5", "0.0827"]
    assert (late["limit"], late["status"]) == ("2 or less", "unmet")

    typical = line(lines, "prbs_typical")
    assert typical["corners"] == ["0", "", ""]
    assert (typical["limit"], typical["status"]) == ("0", "met")
    assert line(lines, "offset_untrimmed")["status"] == "measured, no limit (stretch)"
    assert line(lines, "stat_height_agreement")["source"] == "model"
    assert len(lines) == 10


def test_pending_rows_give_their_first_clause():
    lines = lines_of()
    ami = line(lines, "ami_height_agreement")
    assert ami["corners"] == ["none", "none", "none"]
    assert ami["status"] == "not measured, pending: the IBIS-AMI model is not built yet"
    flow = line(lines, "flow_setup_slack")
    assert flow["corners"] == ["none", "", ""]
    assert flow["source"] == "layout (routed logic)"
    assert flow["status"] == "not measured, pending: the flow is not built yet"

    clause = "unmet after three attempts (a new corrector, a faster buffer, then a stage)"
    assert line(lines, "narrowest_phase (clk_duty 0.45)")["status"] == f"unmet, pending: {clause}"
    assert line(lines, "narrowest_phase (clk_duty 0.55)")["status"] == f"met, pending: {clause}"


def test_locked_and_own_rows_are_told_apart():
    lines = lines_of()
    assert not line(lines, "narrowest_phase (clk_duty 0.45)")["locked"]
    assert line(lines, "launch_swing")["locked"]


@pytest.mark.parametrize("tt, ss, status", [(0.31, 0.40, "unmet"), (0.40, 0.31, "unmet"), (0.40, 0.33, "met")])
def test_any_corner_under_the_limit_fails_the_row_in_either_order(tt, ss, status):
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    values[("launch_swing", "tt")]["value"] = tt
    values[("launch_swing", "ss")]["value"] = ss
    assert line(lines_of(values=values), "launch_swing")["status"] == status


def test_missing_row_fails():
    with pytest.raises(DatasheetError, match="no figure of launch_swing"):
        lines_of("datasheet_values_missing_row.csv")


def test_unmeasured_stretch_row_needs_no_pending_row():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    del values[("offset_untrimmed", "tt")]
    stretch = line(lines_of(values=values), "offset_untrimmed")
    assert (stretch["corners"], stretch["status"]) == (["none", "", ""], "not measured (stretch)")


def test_missing_point_fails():
    with pytest.raises(DatasheetError, match="stat_height_agreement at some points but not at ss"):
        lines_of("datasheet_values_missing_point.csv")


@pytest.mark.parametrize("values_file, message", [
    ("datasheet_values_garbled.csv", "0.013O164"),
    ("datasheet_values_short_line.csv", "expected 5 fields"),
    ("datasheet_values_stray.csv", "launch_swing at 'sf'"),
])
def test_garbled_values_fail(values_file, message):
    with pytest.raises(DatasheetError, match=message):
        lines_of(values_file)


def test_missing_or_foreign_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "absent.csv")
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(DatasheetError, match="not a signoff values.csv"):
        datasheet.read_values(tmp_path / "other.csv")


def test_row_at_an_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="skewed_swing is judged at sf"):
        lines_of(config=CASES / "datasheet_unplaced.toml")


def test_first_clause_skips_parentheses():
    assert datasheet.first_clause("one (a, b: c), two") == "one (a, b: c)"
    assert datasheet.first_clause("no clause break") == "no clause break"


def test_document_names_the_run_and_its_generator(tmp_path):
    out = tmp_path / "rows.rst"
    datasheet.main(["--values", str(CASES / "datasheet_values.csv"), "--run", "run seven", "--config", str(CONFIG),
                    "--pending", str(PENDING), "--out", str(out)])
    text = out.read_text()
    assert "generated by gialt/datasheet.py" in text.splitlines()[0]
    assert ":Run: run seven" in text
    assert ".. list-table:: Rows of the project's own" in text


def test_training_trace_in_time_order():
    loops = datasheet_plots.training_trace(CASES / "datasheet_training.json")
    assert np.array_equal(loops["duty"][:, 0], [36.3125, 71.8125, 620.5])
    assert np.array_equal(loops["duty"][:, 1], [64, 96, 64])
    assert np.array_equal(loops["duty"][:, 2], [0, 0, 1])
    assert np.array_equal(loops["swing"][:, 1], [32, 16])


@pytest.mark.parametrize("name, message", [
    ("datasheet_training_noswing.json", "no comparison of the swing loop"),
    ("datasheet_training_garbled.json", "garbled"),
    ("datasheet_training_absent.json", "no training trace"),
])
def test_bad_training_trace_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        datasheet_plots.training_trace(CASES / name)


def test_missing_pulse_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet_plots.pulse_record(tmp_path)


def power_values(order=("tt", "ss", "ff"), **changed):
    values = {}
    for index, (name, _) in enumerate(datasheet.POWER_ROWS):
        for scale, corner in zip((1.0, 0.8, 1.3), order):
            values[(name, corner)] = {"value": (index + 1) * scale, "unit": "mW", "netlist": "schematic"}
    for key, value in changed.items():
        name, corner = key.rsplit("_at_", 1)
        if value is None:
            del values[(name, corner)]
        else:
            values[(name, corner)] = {"value": value, "unit": "mW", "netlist": "schematic"}
    return values


def test_power_table_sums_the_groups():
    table = datasheet.power_lines(["tt", "ss", "ff"], power_values())
    assert [row[0] for row in table[:5]] == [about for _, about in datasheet.POWER_ROWS]
    assert table[0][1:] == ["1.00", "0.80", "1.30"]
    assert table[4][1:] == ["5.00", "4.00", "6.50"]
    assert table[5] == ["sum of the groups", "15.00", "12.00", "19.50"]
    assert table[6] == ["energy (pJ/bit)", "0.938", "0.750", "1.219"]


def test_power_table_keeps_each_corner_in_its_column():
    table = datasheet.power_lines(["tt", "ss", "ff"], power_values(order=("ff", "tt", "ss")))
    assert table[5] == ["sum of the groups", "12.00", "19.50", "15.00"]


@pytest.mark.parametrize("changed, message", [({"power_serialiser_at_ss": None}, "no figure of power_serialiser at ss"),
                                               ({"power_driver_at_tt": -0.5}, "takes power in")])
def test_power_table_refuses_a_missing_or_negative_group(changed, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.power_lines(["tt", "ss", "ff"], power_values(**changed))


def test_power_table_refuses_another_unit():
    values = power_values()
    values[("power_clock_path", "ff")]["unit"] = "W"
    with pytest.raises(DatasheetError, match="not mW"):
        datasheet.power_lines(["tt", "ss", "ff"], values)


def test_power_rows_all_or_none():
    assert datasheet.has_power([{"name": name} for name, _ in datasheet.POWER_ROWS] + [{"name": "energy"}])
    assert not datasheet.has_power([{"name": "energy"}])
    with pytest.raises(DatasheetError, match="not power_calibration"):
        datasheet.has_power([{"name": name} for name, _ in datasheet.POWER_ROWS[:4]])


def test_project_configuration_holds_the_power_rows():
    _, _, rows = datasheet.load_config()
    assert datasheet.has_power(rows)


def test_row_at_one_condition_of_several_parameters():
    row = {"name": "hot", "figure": "crossed.x", "min": 1, "corners": ["ff"], "at": {"vdd": 0.665, "temp": 85}}
    assert datasheet.points(row, ["tt", "ss", "ff"]) == [("ff", "temp 85, vdd 0.665", "ff temp=85 vdd=0.665")]
    passives = {"name": "low", "figure": "crossed.x", "min": 1, "corners": ["ss"], "at": {"res_scale": 0.85, "cap_scale": 0.90}}
    assert datasheet.points(passives, ["tt", "ss"])[0][2] == "ss cap_scale=0.9 res_scale=0.85"


def test_row_sweeping_two_parameters_fails():
    row = {"name": "sweep", "figure": "crossed.x", "min": 1, "at": {"vdd": [0.665, 0.7], "temp": 85}}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.points(row, ["tt"])
