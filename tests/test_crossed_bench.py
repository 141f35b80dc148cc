from pathlib import Path

import numpy as np
import pytest

from gialt import crossed_bench, detector, driver
from gialt.measure import MeasureError

CASES = Path(__file__).parent / "cases"
DRIVER_CALLS = ("tail_span", "code_margin", "off_side")


# header and decks

def test_header_scales_are_the_runs_own():
    text = (CASES / "crossed_header_ss_low.spice").read_text()
    assert crossed_bench.header_scales(text, {"res_scale": 0.85, "cap_scale": 0.90}) == {"res_scale": 0.85,
                                                                                         "cap_scale": 0.9}


@pytest.mark.parametrize("wanted", [{"res_scale": 1.15, "cap_scale": 0.90}, {"res_scale": 0.85, "cap_scale": 1.10}])
def test_header_with_the_corners_scale_fails(wanted):
    text = (CASES / "crossed_header_ss_low.spice").read_text()
    with pytest.raises(MeasureError, match="run asks for"):
        crossed_bench.header_scales(text, wanted)


@pytest.mark.parametrize("edit", [lambda text: text.replace(".param cap_scale=0.9\n", ""),
                                  lambda text: text + ".param res_scale=0.85\n",
                                  lambda text: text.replace("res_scale=0.85", "res_scale=low")])
def test_header_without_one_clear_setting_fails(edit):
    text = edit((CASES / "crossed_header_ss_low.spice").read_text())
    with pytest.raises(MeasureError):
        crossed_bench.header_scales(text, {"res_scale": 0.85, "cap_scale": 0.90})


def test_own_deck_includes_header_and_cells_after_the_title():
    text = "serialiser bench\n\n.include netlists/serialiser.sp\n.control\nset num_threads=1\n.endc\n.end\n"
    lines = crossed_bench.own_deck(text, "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[:3] == ["serialiser bench", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {crossed_bench.ROOT / 'netlists/serialiser.sp'}" in lines


@pytest.mark.parametrize("text", ["title\n.control\nrun\n.endc\n.end\n", ".include x.sp\nset num_threads=1\n", ""])
def test_own_deck_refuses_a_deck_without_title_or_one_thread(text):
    with pytest.raises(MeasureError):
        crossed_bench.own_deck(text, "h", "n")


def test_the_project_decks_run_on_their_own():
    for deck in (crossed_bench.MUX_DECK, crossed_bench.SERIALISER_DECK):
        text = crossed_bench.own_deck(deck.read_text(), "/run/header.spice", "/run/cells.spice")
        assert not [line for line in text.splitlines() if line.startswith(".include netlists")]


# printed figures

def test_printed_takes_print_lines_and_leaves_measures():
    figures = crossed_bench.printed((CASES / "crossed_mux_kick.log").read_text())
    assert figures["cml_tau_ps"] == pytest.approx(7.7033545749)
    assert figures["cml_kick_pct"] == pytest.approx(4.25)
    assert figures["tail_code"] == 28
    assert "t_rise" not in figures and "i_mux" not in figures
    crossed_bench.required(figures, crossed_bench.MUX_FIGURES, "deck")


def test_a_missing_kick_is_named():
    figures = crossed_bench.printed((CASES / "crossed_mux_nokick.log").read_text())
    with pytest.raises(MeasureError, match="cml_kick_pct"):
        crossed_bench.required(figures, crossed_bench.MUX_FIGURES, "deck")


@pytest.mark.parametrize("value", ["nan", "garbled"])
def test_a_garbled_figure_fails(value):
    report = (CASES / "crossed_mux_kick.log").read_text().replace("cml_tau_ps = 7.7033545749e+00",
                                                                  f"cml_tau_ps = {value}")
    with pytest.raises(MeasureError, match="cml_tau_ps"):
        crossed_bench.required(crossed_bench.printed(report), crossed_bench.MUX_FIGURES, "deck")


def test_a_name_printed_with_two_values_fails():
    with pytest.raises(MeasureError, match="hold_ps"):
        crossed_bench.printed("hold_ps = 1.0\nhold_ps = 2.0\n")


# serialiser

def test_serialiser_margin_and_errors():
    figures = crossed_bench.printed((CASES / "crossed_serialiser.log").read_text())
    assert crossed_bench.crossing_margin(figures) == pytest.approx(37.8)
    assert crossed_bench.bit_errors(figures) == 1


@pytest.mark.parametrize("setup, hold, margin", [(72.7, 37.8, 37.8), (30.1, 41.2, 30.1), (-3.0, 50.0, -3.0)])
def test_crossing_margin_is_the_smaller_in_either_order(setup, hold, margin):
    assert crossed_bench.crossing_margin({"setup_ps": setup, "hold_ps": hold}) == pytest.approx(margin)


def test_a_fractional_error_count_fails():
    with pytest.raises(MeasureError):
        crossed_bench.bit_errors({"pre_errors": 0.5, "main_errors": 0, "post_errors": 0})


# corrector

def linear(codes, step=0.25, offset=-6.5):
    return [offset + step * (code - 64) for code in codes]


def test_range_and_step_of_a_straight_curve():
    codes = crossed_bench.curve_codes()
    result = crossed_bench.corrector_range(codes, linear(codes))
    assert result["range_low_ps"] == pytest.approx(16.0)
    assert result["range_high_ps"] == pytest.approx(15.75)
    assert result["step_max_ps"] == pytest.approx(0.25)
    assert result["steps_read"] == 6
    assert result["falling_steps"] == 0


def test_a_step_after_a_jump_is_not_read():
    codes = crossed_bench.curve_codes()
    errors = dict(zip(codes, linear(codes)))
    for code in codes:
        if code >= 63:
            errors[code] += 0.5
    result = crossed_bench.corrector_range(codes, [errors[code] for code in codes])
    assert result["step_max_ps"] == pytest.approx(0.25)
    assert result["range_low_ps"] == pytest.approx(16.5)


@pytest.mark.parametrize("wide", [(1, 2), (125, 126), (63, 64)])
def test_the_largest_measured_step_is_found_at_either_end(wide):
    codes = crossed_bench.curve_codes()
    errors = dict(zip(codes, linear(codes)))
    for code in codes:
        if code > wide[0]:
            errors[code] += 0.2
    result = crossed_bench.corrector_range(codes, [errors[code] for code in codes])
    assert result["step_max_ps"] == pytest.approx(0.45)
    assert result["range_low_ps"] + result["range_high_ps"] == pytest.approx(31.95)


def test_a_reversed_curve_shows_negative_range_and_falling_steps():
    codes = crossed_bench.curve_codes()
    result = crossed_bench.corrector_range(codes, linear(codes, step=-0.25))
    assert result["range_low_ps"] == pytest.approx(-16.0)
    assert result["step_max_ps"] == pytest.approx(-0.25)
    assert result["falling_steps"] == len(codes) - 1


@pytest.mark.parametrize("codes, errors", [
    ([0, 8, 127], [-20.0, -18.0, 10.0]),
    ([0, 64, 65, 127], [-20.0, -4.0, np.nan, 10.0]),
    ([0, 64, 127], [-20.0, -4.0, 10.0]),
    ([1, 2, 64, 127], [-20.0, -19.75, -4.0, 10.0]),
    ([0, 65, 64, 127], [-20.0, -3.75, -4.0, 10.0]),
    ([0, 64, 65, 127], [-20.0, -4.0, -3.75]),
])
def test_a_curve_without_its_ends_steps_or_order_fails(codes, errors):
    with pytest.raises(MeasureError):
        crossed_bench.corrector_range(codes, errors)


def test_swallowed_codes_are_counted_once():
    assert crossed_bench.swallowed_codes({"swallowed_codes": [0, 1]}, {"swallowed_codes": [1, 32]}) == 3
    assert crossed_bench.swallowed_codes({"swallowed_codes": []}, {"swallowed_codes": []}) == 0
    with pytest.raises(MeasureError):
        crossed_bench.swallowed_codes({"swallowed_codes": []}, {})


# detector

def step_wave(levels, supply=0.7, strobes=detector.CHOP_STROBES):
    """Strobes at the step deck's times, det_out at each level from 50 ps after its strobe to the next."""
    t = np.arange(0.0, 22e-9, 5e-12)
    strobe = np.zeros_like(t)
    out = np.zeros_like(t)
    for index, rise in enumerate(strobes):
        strobe[(t >= rise) & (t < rise + detector.STROBE_HIGH)] = supply
        out[t >= rise + 50e-12] = levels[index] * supply
    return {"time": t, "v(vdd)": np.full_like(t, supply), "v(strobe)": strobe, "v(det_out)": out}


def test_decisions_that_follow_the_step_in_both_chop_states_count_zero():
    assert crossed_bench.wrong_decisions(step_wave([0, 1, 1, 0, 0])) == 0


@pytest.mark.parametrize("levels, wrong", [([0, 0, 0, 1, 1], 4), ([1, 1, 1, 1, 1], 3), ([0, 1, 1, 0.5, 0], 1)])
def test_wrong_or_undecided_decisions_are_counted(levels, wrong):
    assert crossed_bench.wrong_decisions(step_wave(levels)) == wrong


def test_a_missing_strobe_fails():
    with pytest.raises(MeasureError, match="strobes"):
        crossed_bench.wrong_decisions(step_wave([0, 1, 1, 0], strobes=detector.CHOP_STROBES[:4]))


# swing chain

@pytest.fixture
def trained_driver(monkeypatch):
    swing = {"aim_current_ma": 8.0, "current_ma": [5.0 + 0.08 * code for code in range(64)]}
    monkeypatch.setattr(driver, "trained", lambda *arguments: (swing, {"tail_code": 29, "pre": 2, "post": 18,
                                                                       "main": 44}))
    monkeypatch.setattr(driver, "launch_swing_op", lambda header, netlist, folder, code: 0.39 + 0.001 * code)
    return swing


def test_swing_chain_calls_the_drivers_figures(trained_driver, monkeypatch, tmp_path):
    monkeypatch.setattr(driver, "tail_span", lambda swing: swing["current_ma"][-1] / swing["current_ma"][0],
                        raising=False)
    monkeypatch.setattr(driver, "code_margin", lambda code: min(code, 63 - code), raising=False)
    monkeypatch.setattr(driver, "off_side", lambda header, netlist, folder, code: 1.5, raising=False)
    figures, failures = crossed_bench.swing_chain("tt", "h", "n", tmp_path)
    assert failures == []
    assert figures["tail_code"] == 29
    assert figures["tail_span"] == pytest.approx(10.04 / 5.0)
    assert figures["tail_code_margin"] == 29
    assert figures["driver_off_side_pct"] == 1.5
    assert figures["launch_swing_vppd"] == pytest.approx(0.419)


def test_swing_chain_names_what_the_driver_lacks_and_keeps_the_rest(trained_driver, monkeypatch, tmp_path):
    for name in DRIVER_CALLS:
        monkeypatch.delattr(driver, name, raising=False)
    figures, failures = crossed_bench.swing_chain("tt", "h", "n", tmp_path)
    assert [failure.split(":")[0] for failure in failures] == ["tail_span", "tail_code_margin", "driver_off_side_pct"]
    assert all(f"has no {name}" in failure for name, failure in zip(DRIVER_CALLS, failures))
    assert figures["launch_swing_vppd"] == pytest.approx(0.419)


# whole bench

def test_bench_prints_the_rest_and_fails_on_a_missing_kick(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "crossed_header_ss_low.spice").read_text())
    mux = crossed_bench.printed((CASES / "crossed_mux_nokick.log").read_text())
    monkeypatch.setattr(crossed_bench, "mux_figures", lambda *arguments: ({f"mux_{k}": v for k, v in mux.items()}, mux))
    monkeypatch.setattr(crossed_bench, "swing_chain", lambda *arguments: ({"tail_code": 30}, []))
    def corrector_figures(header, netlist, folder, duty):
        tag = f"d{round(duty * 100):02d}"
        return ({f"dcc_range_low_ps_{tag}": 15.5 + duty, f"dcc_range_high_ps_{tag}": 15.6,
                 f"dcc_step_max_ps_{tag}": duty / 2}, {"swallowed_codes": []})

    monkeypatch.setattr(crossed_bench, "corrector_figures", corrector_figures)
    monkeypatch.setattr(crossed_bench, "pulse_figures",
                        lambda header, netlist, folder, duty: ({f"phase_{duty}": 40.0}, {"swallowed_codes": [3]}))
    monkeypatch.setattr(crossed_bench, "detector_figures", lambda *arguments: {"det_wrong_decisions": 0})
    monkeypatch.setattr(crossed_bench, "serialiser_figures", lambda *arguments: {"ser_crossing_margin_ps": 30.0})
    where = {"corner": "ss", "header": header, "netlist": tmp_path / "cells.spice", "folder": tmp_path,
             "res_scale": 0.85, "cap_scale": 0.90}
    figures, failures = crossed_bench.run(where)
    assert failures == ["cml_mux: the cml_mux deck printed no cml_kick_pct"]
    assert figures["mux_cml_tau_ps"] == pytest.approx(7.7033545749)
    assert figures["dcc_swallowed_codes"] == 2
    assert figures["dcc_range_ps"] == pytest.approx(15.6) and figures["dcc_step_ps"] == pytest.approx(0.275)
    assert figures["det_wrong_decisions"] == 0 and figures["ser_crossing_margin_ps"] == 30.0
    assert "cpu_serialiser_s" in figures and "wall_cml_mux_s" in figures


def test_bench_refuses_a_header_with_the_corners_passives(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "crossed_header_ss_low.spice").read_text())
    where = {"corner": "ss", "header": header, "netlist": tmp_path / "cells.spice", "folder": tmp_path,
             "res_scale": 1.15, "cap_scale": 1.10}
    with pytest.raises(MeasureError, match="res_scale"):
        crossed_bench.run(where)


def test_environment_needs_every_variable():
    variables = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d",
                 "SIGNOFF_RES_SCALE": "0.85", "SIGNOFF_CAP_SCALE": "0.9"}
    assert crossed_bench.environment(variables)["cap_scale"] == 0.9
    with pytest.raises(MeasureError, match="SIGNOFF_CAP_SCALE"):
        crossed_bench.environment({key: value for key, value in variables.items() if key != "SIGNOFF_CAP_SCALE"})


def test_the_serialiser_deck_takes_the_checked_step_once():
    text = crossed_bench.with_step(crossed_bench.SERIALISER_DECK.read_text())
    assert ".tran 0.5p 5.5n 0 2p" in text and ".tran 0.5p 5.5n 0 1p" not in text
    with pytest.raises(MeasureError, match="step limit"):
        crossed_bench.with_step(text)


def corrector_set(low45, high45, low55, high55, step45, step55):
    return {"dcc_range_low_ps_d45": low45, "dcc_range_high_ps_d45": high45, "dcc_step_max_ps_d45": step45,
            "dcc_range_low_ps_d55": low55, "dcc_range_high_ps_d55": high55, "dcc_step_max_ps_d55": step55}


def test_corrector_worst_takes_the_smallest_end_and_largest_step_in_either_order():
    first = crossed_bench.corrector_worst(corrector_set(15.2, 16.0, 15.9, 15.8, 0.31, 0.26), ["d45", "d55"])
    second = crossed_bench.corrector_worst(corrector_set(15.9, 15.8, 15.2, 16.0, 0.26, 0.31), ["d45", "d55"])
    assert first == second == {"dcc_range_ps": 15.2, "dcc_step_ps": 0.31}
    high = crossed_bench.corrector_worst(corrector_set(16.0, 15.1, 15.9, 15.8, 0.2, 0.3), ["d45", "d55"])
    assert high["dcc_range_ps"] == 15.1


def test_corrector_worst_refuses_a_missing_duty():
    figures = corrector_set(15.2, 16.0, 15.9, 15.8, 0.31, 0.26)
    del figures["dcc_step_max_ps_d55"]
    with pytest.raises(MeasureError):
        crossed_bench.corrector_worst(figures, ["d45", "d55"])
    with pytest.raises(MeasureError):
        crossed_bench.corrector_worst(figures, [])
