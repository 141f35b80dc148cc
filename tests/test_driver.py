from pathlib import Path

import numpy as np
import pytest

from gialt import driver
from gialt.measure import MeasureError

CASES = Path(__file__).parent / "cases"
UI = driver.UI
EDGE = 10e-12


def read(name):
    return (CASES / name).read_text()


def bit_train(levels, ui=UI, edge=EDGE, points=32):
    """Piecewise-linear waveform holding levels[k] in bit k, with straight edges of width edge at each boundary."""
    t = np.linspace(0, len(levels) * ui, len(levels) * points + 1)
    boundaries = np.arange(1, len(levels)) * ui
    v = np.full_like(t, levels[0], dtype=float)
    for k in range(len(levels)):
        v[(t >= k * ui + edge / 2) & (t < (k + 1) * ui - edge / 2)] = levels[k]
    for k, boundary in enumerate(boundaries):
        inside = (t >= boundary - edge / 2) & (t < boundary + edge / 2)
        v[inside] = levels[k] + (levels[k + 1] - levels[k]) * (t[inside] - boundary + edge / 2) / edge
    v[t >= len(levels) * ui - edge / 2] = levels[-1]
    return t, v


def driven(post, bits=driver.BITS, unit=4e-3, low_scale=1.0):
    """Ideal three-tap output: main·d[k] − post·d[k−1] units, d = ±1, the low half scaled by low_scale."""
    symbols = 2 * np.asarray(bits) - 1
    previous = np.concatenate((symbols[:1], symbols[:-1]))
    levels = unit * ((driver.UNITS - post) * symbols - post * previous)
    levels = np.where(levels < 0, levels * low_scale, levels)
    return bit_train(levels)


def window(bits=driver.BITS):
    return 0.0, len(bits) * UI


# tap settings and stimulus

def test_taps_take_post_from_main():
    assert driver.taps(0) == {"pre": 0, "post": 0, "main": 22}
    assert driver.taps(22) == {"pre": 0, "post": 22, "main": 0}
    assert driver.taps(18, 2) == {"pre": 2, "post": 18, "main": 2}


@pytest.mark.parametrize("post, pre", [(23, 0), (21, 2), (-1, 0), (1.0, 0)])
def test_taps_refuse_illegal_setting(post, pre):
    with pytest.raises(ValueError):
        driver.taps(post, pre)


def test_main_segments_hold_units_beyond_fixed():
    assert driver.tap_bits(driver.taps(0))["main"] == [0, 1, 1, 0, 1]
    assert driver.tap_bits(driver.taps(22))["main"] == [0, 0, 0, 0, 0]
    assert driver.tap_bits(driver.taps(5))["post"] == [1, 0, 1, 0, 0]


def test_pre_leads_and_post_trails_main():
    bits = [1, 0, 1, 0, 0, 1]
    assert list(driver.tap_stream(bits, "main")) == [1, 0, 1, 0, 0, 1]
    assert list(driver.tap_stream(bits, "pre")) == [0, 1, 0, 0, 1, 1]
    assert list(driver.tap_stream(bits, "post")) == [1, 1, 0, 1, 0, 0]


def test_half_rate_input_changes_mid_previous_slot():
    stream = [0, 0, 1, 1, 1, 0]
    even = driver.half_rate_points(stream, 0)
    odd = driver.half_rate_points(stream, 1)
    assert even[0] == (0.0, 0)
    change = driver.slot_time(2) - UI / 2
    assert even[1:] == [pytest.approx((change - driver.EDGE / 2, 0)), pytest.approx((change + driver.EDGE / 2, 1))]
    change = driver.slot_time(3) - UI / 2
    assert odd[1:3] == [pytest.approx((change - driver.EDGE / 2, 0)), pytest.approx((change + driver.EDGE / 2, 1))]
    assert len(odd) == 5


@pytest.mark.parametrize("code", [-1, 64, True, 3.0])
def test_tail_code_must_be_six_bits(code):
    with pytest.raises(ValueError):
        driver.check_tail_code(code)


# de-emphasis

@pytest.mark.parametrize("post", [0, 7, 22])
def test_deemphasis_of_ideal_taps(post):
    t, v = driven(post)
    found = driver.deemphasis(t, v, UI, *window())
    expected = 20 * np.log10(64 / (64 - 2 * post))
    assert found["rising_db"] == pytest.approx(expected, abs=1e-6)
    assert found["falling_db"] == pytest.approx(expected, abs=1e-6)
    assert found["swing_vppd"] == pytest.approx(2 * 4e-3 * (64 - 2 * post), rel=1e-6)
    assert found["rising_events"] == 1 and found["falling_events"] == 1
    assert found["droop_mv"] == pytest.approx(0, abs=1e-9)


def test_deemphasis_reads_peak_not_bit_centre():
    t, v = driven(0)
    t_begin, t_end = window()
    times, rising, runs = driver.edges(t, v, UI)
    first = times[(times > t_begin) & rising & (runs >= 8)][0]
    bump = (t > first + 0.7 * UI) & (t < first + 0.8 * UI)
    v = v.copy()
    v[bump] *= 1.1
    found = driver.deemphasis(t, v, UI, t_begin, t_end)
    assert found["rising_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-6)
    assert found["falling_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low_scale", [0.8, 1.25])
def test_deemphasis_keeps_polarities_apart(low_scale):
    t, v = driven(11, low_scale=low_scale)
    found = driver.deemphasis(t, v, UI, *window())
    expected = 20 * np.log10(64 / 42)
    assert found["rising_db"] == pytest.approx(expected, abs=1e-6)
    assert found["falling_db"] == pytest.approx(expected, abs=1e-6)
    assert found["falling_level"] == pytest.approx(low_scale * found["rising_level"], rel=1e-6)


def test_post_tap_of_wrong_sign_reads_negative():
    t, v = driven(-11)
    found = driver.deemphasis(t, v, UI, *window())
    assert found["rising_db"] < -1 and found["falling_db"] < -1


def test_deemphasis_needs_long_runs():
    t, v = driven(11, bits=[0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1])
    with pytest.raises(MeasureError):
        driver.deemphasis(t, v, UI, 10 * UI, 20 * UI)


def test_deemphasis_needs_crossings():
    t = np.linspace(0, 100 * UI, 3001)
    with pytest.raises(MeasureError):
        driver.deemphasis(t, np.full_like(t, 0.1), UI, 10 * UI, 90 * UI)


def test_deemphasis_refuses_edges_off_the_grid():
    t, v = driven(0)
    with pytest.raises(MeasureError):
        driver.deemphasis(t * 1.5, v, UI, *window())


def test_deemphasis_refuses_window_beyond_waveform():
    t, v = driven(0)
    with pytest.raises(MeasureError):
        driver.deemphasis(t, v, UI, t[-1] + UI, t[-1] + 50 * UI)


# summary over settings

def ideal_table():
    return {post: (driver.ideal_db(post), driver.ideal_db(post)) for post in range(23)}


def test_summary_of_ideal_settings():
    found = driver.summarise(ideal_table())
    assert found["deemph_max_db"] == pytest.approx(10.103, abs=1e-3)
    assert found["deemph_step_db"] == pytest.approx(20 * np.log10(22 / 20), abs=1e-9)
    assert found["deemph_zero_db"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_summary_picks_worse_polarity(order):
    table = ideal_table()
    values = [9.2, 9.6]
    table[22] = (values[order], values[1 - order])
    table[0] = (-0.3 * (1 - order), -0.3 * order)
    found = driver.summarise(table)
    assert found["deemph_max_db"] == 9.2
    assert found["deemph_zero_db"] == pytest.approx(0.3)


@pytest.mark.parametrize("position", [3, 17])
def test_summary_finds_largest_step_anywhere(position):
    table = ideal_table()
    table[position] = (table[position][0], table[position][1] + 1.5)
    found = driver.summarise(table)
    assert found["deemph_step_db"] == pytest.approx(1.5 + driver.ideal_db(position) - driver.ideal_db(position - 1))


def test_summary_needs_every_setting():
    table = ideal_table()
    del table[13]
    with pytest.raises(MeasureError):
        driver.summarise(table)


def test_summary_refuses_nan():
    table = ideal_table()
    table[5] = (float("nan"), 1.0)
    with pytest.raises(MeasureError):
        driver.summarise(table)


# launch swing report

def test_states_give_both_levels():
    assert driver.parse_states(read("driver_states_good.log")) == (0.1985, -0.1965)


@pytest.mark.parametrize("name", ["driver_states_missing.log", "driver_states_swapped.log"])
def test_states_refuse_bad_report(name):
    with pytest.raises(MeasureError):
        driver.parse_states(read(name))


# off side, span and code margin

def test_sides_give_both_currents():
    assert driver.parse_sides(read("driver_sides_good.log")) == (7.92e-3, 8.0e-5)


@pytest.mark.parametrize("name", ["driver_sides_missing.log", "driver_sides_garbled.log"])
def test_sides_refuse_bad_report(name):
    with pytest.raises(MeasureError):
        driver.parse_sides(read(name))


def test_off_share_of_known_sides():
    assert driver.off_share_pct(7.92e-3, 8.0e-5) == pytest.approx(1.0)
    assert driver.off_share_pct(6.0e-3, 2.0e-3) == pytest.approx(25.0)


@pytest.mark.parametrize("on, off", [(8.0e-5, 7.92e-3), (0.0, 1e-5), (-7.9e-3, 8e-5), (7.9e-3, -1e-4),
                                     (float("nan"), 1e-5), (7.9e-3, float("inf"))])
def test_off_share_refuses_sides_that_are_not_on_and_off(on, off):
    with pytest.raises(MeasureError):
        driver.off_share_pct(on, off)


def test_off_side_deck_holds_main_high_with_taps_off():
    deck = driver.off_side_deck("header.sp", "cells.sp", 29, 0.7)
    lines = deck.splitlines()
    assert "vmain_d0 main_d0_src 0 0.7" in lines and "vmain_d0b main_d0b_src 0 0" in lines
    assert "vclk_p clk_p_src 0 0.7" in lines and "vclk_n clk_n_src 0 0" in lines
    assert "vpost0 post0 0 0" in lines and "vpre0 pre0 0 0" in lines and "vmain4 main4 0 0.7" in lines
    assert "vscale scale 0 {res_scale}" in lines and "op" in lines and "set num_threads=1" in lines
    assert "frontend_bench\n" in deck and "rfar pad_p pad_n 100" in lines


def test_tail_span_of_known_curve():
    swing = {"current_ma": list(5.0 + 0.15 * np.arange(64))}
    assert driver.tail_span(swing) == pytest.approx(14.45 / 5.0)


@pytest.mark.parametrize("swing", [{}, {"current_ma": [5.0] * 63}, {"current_ma": [5.0] * 63 + [float("nan")]},
                                   {"current_ma": [0.0] + [5.0] * 63}, {"current_ma": ["5"] * 63 + ["x"]},
                                   {"current_ma": None}])
def test_tail_span_refuses_garbled_curve(swing):
    with pytest.raises(MeasureError):
        driver.tail_span(swing)


@pytest.mark.parametrize("code, margin", [(0, 0), (5, 5), (58, 5), (31, 31), (32, 31), (63, 0), (np.int64(50), 13)])
def test_code_margin_takes_the_nearer_end(code, margin):
    assert driver.code_margin(code) == margin


@pytest.mark.parametrize("code", [-1, 64, 31.5, True, "20", None])
def test_code_margin_refuses_codes_outside_the_range(code):
    with pytest.raises(MeasureError):
        driver.code_margin(code)


# return loss

def test_return_loss_of_known_impedance():
    frequency, impedance = driver.read_impedance(CASES / "driver_impedance_good.txt")
    loss, worst = driver.return_loss(frequency, impedance)
    assert loss == pytest.approx(20 * np.log10(3), abs=1e-9)
    assert worst == 4e9


@pytest.mark.parametrize("reverse", [False, True])
def test_return_loss_takes_smallest_in_band(reverse):
    frequency = np.linspace(10e6, 8e9, 800)
    capacitance = 100e-15
    impedance = 1 / (1 / 100 + 1j * 2 * np.pi * frequency * capacitance)
    if reverse:
        impedance = impedance[::-1]
    loss, worst = driver.return_loss(frequency, impedance)
    top = impedance[0] if reverse else impedance[-1]
    assert loss == pytest.approx(-20 * np.log10(abs((top - 100) / (top + 100))))
    assert worst == (10e6 if reverse else 8e9)


def test_return_loss_ignores_points_beyond_band():
    frequency = np.array([10e6, 4e9, 8e9, 10e9])
    impedance = np.array([100, 90, 80, 10], dtype=complex)
    loss, worst = driver.return_loss(frequency, impedance)
    assert worst == 8e9
    assert loss == pytest.approx(-20 * np.log10(20 / 180))


def test_return_loss_needs_whole_band():
    frequency = np.linspace(10e6, 6e9, 10)
    with pytest.raises(MeasureError):
        driver.return_loss(frequency, np.full(10, 50, dtype=complex))


@pytest.mark.parametrize("name", ["driver_impedance_text.txt", "driver_impedance_columns.txt", "driver_impedance_absent.txt"])
def test_garbled_impedance_file_is_refused(name):
    with pytest.raises(MeasureError):
        driver.read_impedance(CASES / name)


# decks

def test_front_end_takes_tail_code_bits():
    line = driver.frontend_instance(29)
    nets = dict(zip(driver.frontend_ports(), line.split()[1:-1]))
    assert [nets[f"tail{bit}"] for bit in range(6)] == ["vdd", "0", "vdd", "vdd", "vdd", "0"]
    assert nets["post3"] == "post3" and nets["main_d1b"] == "main_d1b" and nets["vss"] == "0"


def test_sweep_deck_sets_each_post_before_its_run():
    text = driver.sweep_deck("header.sp", "cells.sp", 29, [0, 22], 0.7)
    control = text[text.index(".control"):]
    assert control.index("set num_threads=1") < control.index("tran ")
    first, second = control.split("wrdata post00.txt")
    assert "alter vmain1 dc=0.7" in first and "alter vpost1 dc=0" in first
    assert "alter vmain1 dc=0\n" in second and "alter vpost1 dc=0.7" in second and "wrdata post22.txt" in second


def test_settings_refuse_missing_waveform(tmp_path):
    with pytest.raises(MeasureError):
        driver.settings({0: tmp_path / "post00.txt"})


def test_bits_sent_are_found():
    t, v = driven(11)
    driver.check_bits(t, v)


@pytest.mark.parametrize("change", ["inverted", "shortened"])
def test_bits_not_sent_are_refused(change):
    if change == "inverted":
        t, v = driven(11)
        v = -v
    else:
        t, v = driven(11, bits=[0] * 2 + [1] * 7 + [0] * 9 + [1] * 2)
    with pytest.raises(MeasureError):
        driver.check_bits(t, v)


def test_every_setting_runs_in_one_deck(tmp_path, monkeypatch):
    runs = []

    def run(folder, name, text, outputs=()):
        runs.append((Path(folder), name, text, list(outputs)))
        for output in outputs:
            (Path(folder) / output).parent.mkdir(parents=True, exist_ok=True)
            (Path(folder) / output).write_text("")
        return ""

    monkeypatch.setattr(driver.spice, "run", run)
    files = driver.run_settings(Path("header.sp"), Path("cells.sp"), tmp_path, 29, 0.7)
    assert len(runs) == 1
    folder, _, text, outputs = runs[0]
    assert outputs == [f"post{post:02d}.txt" for post in range(23)]
    assert text.count("\ntran ") == 23
    assert files == {post: folder / f"post{post:02d}.txt" for post in range(23)}


# front end without the replica

def bench_frontend_of(tmp_path, text):
    path = tmp_path / "frontend.sp"
    path.write_text(text)
    return driver.bench_frontend(path)


def test_bench_frontend_leaves_out_the_replica_alone():
    lines = driver.bench_frontend(CASES / "driver_frontend.sp")
    original = read("driver_frontend.sp").splitlines()
    start = original.index(next(line for line in original if line.startswith(".subckt frontend ")))
    dropped = {"Xreplica ibias iref swing_chop swing_strobe", "+ swing_cmp vdd vss replica $ two lines"}
    assert lines[0] == original[start].replace(".subckt frontend ", ".subckt frontend_bench ")
    assert lines[1:] == [line for line in original[start + 1:] if line not in dropped]
    assert "Xcopy ibias vdd vss replica_inv" in lines and lines[-1] == ".ends"


def test_bench_frontend_keeps_the_ports(tmp_path):
    path = tmp_path / "frontend.sp"
    path.write_text("\n".join(driver.bench_frontend(CASES / "driver_frontend.sp")).replace("frontend_bench", "frontend"))
    assert driver.frontend_ports(path) == driver.frontend_ports(CASES / "driver_frontend.sp")


@pytest.mark.parametrize("change", ["no frontend", "two replicas", "no replica", "no ends", "two frontends"])
def test_bench_frontend_refuses_garbled_front_end(tmp_path, change):
    text = read("driver_frontend.sp")
    text = {"no frontend": text.replace(".subckt frontend ", ".subckt front "),
            "two replicas": text.replace("Xcopy ibias vdd vss replica_inv", "Xcopy ibias iref 0 0 cmp vdd vss replica"),
            "no replica": text.replace("+ swing_cmp vdd vss replica $", "+ swing_cmp vdd vss replica_x $"),
            "no ends": text[:text.rindex(".ends")],
            "two frontends": text + text[text.index(".subckt frontend "):]}[change]
    with pytest.raises(MeasureError):
        bench_frontend_of(tmp_path, text)


def test_decks_place_front_end_without_replica():
    text = driver.sweep_deck("header.sp", "cells.sp", 29, [0], 0.7)
    instance = next(line for line in text.splitlines() if line.startswith("xfe "))
    nets = dict(zip(driver.frontend_ports(), instance.split()[1:-1]))
    assert instance.split()[-1] == "frontend_bench" and nets["swing_cmp"] == "0"
    assert f".include {driver.FRONTEND}" in text.splitlines()
    assert ".subckt frontend_bench " in text and "cswing" not in text
    body = text[text.index(".subckt frontend_bench "):text.index(".ends")]
    assert not [line for line in body.splitlines() if line.split()[-1:] == ["replica"]]
    for deck in (driver.swing_deck("header.sp", "cells.sp", 29, 0.7),
                 driver.rl_deck("header.sp", "cells.sp", 29, driver.taps(18, 2), 0.7)):
        assert "frontend_bench\n" in deck and ".subckt frontend_bench " in deck


def test_deck_with_replica_keeps_whole_front_end():
    lines = driver.common_lines("header.sp", "cells.sp", 29)
    assert lines[lines.index("iref vdd_bench iref 40u") + 2].endswith(" frontend")
    assert "cswing swing_cmp 0 1f" in lines and not [line for line in lines if "frontend_bench" in line]
