import json
import re
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file

from gialt import ibis
from gialt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "ibis/gialt.ibs"

SUPPLY = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
TAIL = {"tt": 8e-3, "ss": 7e-3, "ff": 9e-3}
VOLTAGE = np.arange(ibis.SWEEP_LOW, ibis.SWEEP_HIGH + 1e-9, ibis.SWEEP_STEP)


def load_line(voltage, supply, ohm=50.0):
    return (voltage - supply) / ohm


def ramp(start, end, rising_at=20e-12, duration=10e-12):
    time = np.arange(0.0, ibis.WINDOW - ibis.TABLE_STEP / 2, ibis.TABLE_STEP)
    fraction = np.clip((time - rising_at) / duration, 0, 1)
    return time, start + (end - start) * fraction


def corner_result(corner):
    """A bench result of a 50 ohm load to vdd and a tail of TAIL[corner] in the low state."""
    supply = SUPPLY[corner]
    high = load_line(VOLTAGE, supply)
    low = high + TAIL[corner]
    levels = {"vdd": (supply - 25 * TAIL[corner], supply), "gnd": (supply / 2 - 25 * TAIL[corner], supply / 2)}
    waves = {}
    for fixture, (bottom, top) in levels.items():
        for edge, (start, end) in (("rising", (bottom, top)), ("falling", (top, bottom))):
            time, pin = ramp(start, end)
            waves[f"{edge}_{fixture}"] = {"fixture_v": supply if fixture == "vdd" else 0.0,
                                          "time": time.tolist(), "pin": pin.tolist()}
    return {"corner": corner, "vdd": supply, "temperature": {"tt": 25, "ss": 85, "ff": -30}[corner],
            "tail_code": {"tt": 29, "ss": 27, "ff": 39}[corner],
            "vi": {"voltage": VOLTAGE.tolist(), "high": high.tolist(), "low": low.tolist()},
            "c_comp": {"value": {"tt": 200e-15, "ss": 220e-15, "ff": 180e-15}[corner]},
            "waveforms": waves}


@pytest.fixture
def folders(tmp_path):
    found = {}
    for corner in SUPPLY:
        where = tmp_path / corner
        where.mkdir()
        (where / ibis.RESULT).write_text(json.dumps(corner_result(corner)))
        found[corner] = where
    return found


def section_rows(text, keyword, fixture_v):
    """Rows of the waveform section of keyword whose V_fixture is fixture_v."""
    for block in re.split(r"(?m)^(?=\[)", text):
        if block.startswith(f"[{keyword}]") and re.search(rf"(?m)^V_fixture = {fixture_v:g}$", block):
            rows = [line.split() for line in block.splitlines()[1:] if line and line[0] in " 0123456789"]
            return np.array([[float(cell.rstrip("p")) for cell in cells] for cells in rows])
    raise AssertionError(f"no [{keyword}] with V_fixture = {fixture_v:g}")


# tables

def test_resistor_lands_in_the_right_table_with_the_right_sign():
    supply = 0.7
    high = load_line(VOLTAGE, supply)
    low = high + VOLTAGE / 50
    found = ibis.pin_tables(VOLTAGE, high, low, supply, np.array([-0.7, 0.0, 1.0, 1.4]))
    assert found["pulldown"][2] == pytest.approx(20e-3, rel=1e-6)
    assert found["power_clamp"][2] == pytest.approx(-20e-3, rel=1e-6)
    assert found["power_clamp"][0] == pytest.approx(14e-3, rel=1e-6)


def test_swapped_states_fail():
    high = load_line(VOLTAGE, 0.7)
    with pytest.raises(MeasureError, match="swapped"):
        ibis.pin_tables(VOLTAGE, high + 8e-3, high, 0.7, np.linspace(-0.7, 1.4, 10))


def test_sign_flip_fails():
    high = load_line(VOLTAGE, 0.7)
    with pytest.raises(MeasureError, match="out of the pin"):
        ibis.pin_tables(VOLTAGE, -high, -(high + 8e-3), 0.7, np.linspace(-0.7, 1.4, 10))


def test_table_beyond_the_sweep_fails():
    high = load_line(VOLTAGE, 0.7)
    with pytest.raises(MeasureError, match="beyond the sweep"):
        ibis.pin_tables(VOLTAGE, high, high + 8e-3, 0.7, np.linspace(-1.0, 1.4, 10))


def test_differential_swing_of_a_tail_on_two_loads():
    high = load_line(VOLTAGE, 0.7)
    assert ibis.differential_swing(VOLTAGE, high, high + 8e-3, 0.7) == pytest.approx(0.4, rel=1e-4)
    assert ibis.differential_swing(VOLTAGE, high, high + 4e-3, 0.7) == pytest.approx(0.2, rel=1e-4)


def test_capacitance_of_load_and_pad():
    frequency = np.linspace(1e8, 2e9, 20)
    impedance = 1 / (1 / 50 + 2j * np.pi * frequency * 200e-15)
    assert ibis.capacitance(frequency, impedance) == pytest.approx(200e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        ibis.capacitance(frequency, 1 / (1 / 50 - 2j * np.pi * frequency * 200e-15))


def test_edge_figures_of_a_ramp():
    time, pin = ramp(0.5, 0.7, duration=10e-12)
    figures = ibis.edge_figures(time, pin, True)
    assert figures["edge_20_80_ps"] == pytest.approx(6.0, abs=0.01)
    with pytest.raises(MeasureError):
        ibis.edge_figures(time, pin, False)


# writer

def test_writer_known_answers(folders):
    columns = ibis.columns_from(folders)
    text = ibis.ibis_text(columns, "test corners")
    message, parsed = parse_ibis_file(text)
    assert message == "Success!"
    model = parsed["models"]["gialt_tx"]
    assert model.ccomp == pytest.approx([200e-15, 180e-15, 220e-15])
    pulldown = model.iv_data.curves["pulldown"]
    inside = pulldown.v > 0.2
    assert pulldown.i_typ[inside] == pytest.approx(8e-3)
    assert pulldown.i_min[inside] == pytest.approx(7e-3)
    assert pulldown.i_max[inside] == pytest.approx(9e-3)
    clamp = model.iv_data.curves["power_clamp"]
    assert np.interp(-0.5, clamp.v, clamp.i_typ) == pytest.approx(10e-3, rel=1e-3)
    assert np.interp(-0.5, clamp.v, clamp.i_min) == pytest.approx(10e-3, rel=1e-3)
    figures = ibis.summary(columns)
    assert figures["tt_swing_100ohm_vppd"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ss_swing_100ohm_vppd"] == pytest.approx(0.35, rel=1e-3)


def test_missing_corner_fails(folders):
    del folders["ss"]
    with pytest.raises(MeasureError, match="ss"):
        ibis.columns_from(folders)


def test_corner_in_the_wrong_folder_fails(folders):
    folders["ss"], folders["ff"] = folders["ff"], folders["ss"]
    with pytest.raises(MeasureError, match="not ss"):
        ibis.columns_from(folders)


def test_garbled_result_fails(folders):
    path = folders["tt"] / ibis.RESULT
    path.write_text(path.read_text()[:5000])
    with pytest.raises(MeasureError, match="cannot read"):
        ibis.columns_from(folders)


def test_result_without_waveforms_fails(folders):
    path = folders["ff"] / ibis.RESULT
    data = json.loads(path.read_text())
    del data["waveforms"]["falling_gnd"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="falling_gnd"):
        ibis.columns_from(folders)


# shipped file

def test_shipped_file_parses_with_every_column():
    text = SHIPPED.read_text()
    assert text.startswith("| generated by gialt/ibis.py")
    message, parsed = parse_ibis_file(text)
    assert message == "Success!"
    assert parsed["ibis_ver"] == pytest.approx(7.0)
    component = parsed["components"]["gialt"]
    assert {name.split("(")[0] for name in component.pins} == {"txp", "txn"}
    model = parsed["models"]["gialt_tx"]
    assert model.mtype == "Output"
    assert len(model.ccomp) == 3 and len(set(model.ccomp)) == 3
    assert len(model.vrange) == 3 and len(set(model.vrange)) == 3
    pulldown = model.iv_data.curves["pulldown"]
    assert len({pulldown.i_typ[-1], pulldown.i_min[-1], pulldown.i_max[-1]}) == 3
    assert model.ami_file == "gialt_tx.ami" and model.dll_file == "gialt_tx.so"


@pytest.mark.parametrize("fixture", ["vdd", "gnd"])
def test_shipped_waveforms_rise_and_fall_in_every_column(fixture):
    text = SHIPPED.read_text()
    message, parsed = parse_ibis_file(text)
    vrange = parsed["models"]["gialt_tx"].vrange
    fixture_v = vrange[0] if fixture == "vdd" else 0
    rising = section_rows(text, "Rising Waveform", fixture_v)
    falling = section_rows(text, "Falling Waveform", fixture_v)
    for rows in (rising, falling):
        assert rows.shape[1] == 4 and 10 < rows.shape[0] <= ibis.WAVE_ROWS
        assert np.all(np.diff(rows[:, 0]) > 0)
    assert np.all(rising[-1, 1:] - rising[0, 1:] > 0.05)
    assert np.all(falling[0, 1:] - falling[-1, 1:] > 0.05)


def test_common_mode_is_read_once():
    assert ibis.parse_common("common = 4.6528e-01\n", 0.665) == pytest.approx(0.46528)
    with pytest.raises(MeasureError):
        ibis.parse_common("no such line\n", 0.665)
    with pytest.raises(MeasureError):
        ibis.parse_common("common = 4.6e-01\ncommon = 4.7e-01\n", 0.665)
    with pytest.raises(MeasureError):
        ibis.parse_common("common = -1.0e-01\n", 0.665)


def test_waveform_off_its_v_i_level_fails(folders):
    path = folders["ss"] / ibis.RESULT
    data = json.loads(path.read_text())
    wave = data["waveforms"]["rising_gnd"]
    wave["pin"] = [value - 0.02 * (index > 100) for index, value in enumerate(wave["pin"])]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="rising_gnd ends"):
        ibis.columns_from(folders)


def test_wrdata_columns_are_checked(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep current\n-0.9 -1e-3\n-0.895 -0.9e-3\n")
    voltage, current = ibis.read_sweep(good)
    assert voltage.tolist() == [-0.9, -0.895] and current.tolist() == [-1e-3, -0.9e-3]
    for name, text in (("renamed", " v-sweep other\n-0.9 -1e-3\n-0.895 -0.9e-3\n"),
                       ("short", " v-sweep current\n-0.9 -1e-3\n-0.895\n"),
                       ("nan", " v-sweep current\n-0.9 nan\n-0.895 -0.9e-3\n"),
                       ("backwards", " v-sweep current\n-0.895 -1e-3\n-0.9 -0.9e-3\n")):
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            ibis.read_sweep(path)
    with pytest.raises(MeasureError):
        ibis.read_sweep(tmp_path / "absent.txt")
