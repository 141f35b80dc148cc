import numpy as np
import pytest

from gialt import corrector
from gialt.measure import MeasureError

PERIOD = corrector.PERIOD
START = corrector.START
LIMIT_START = corrector.LIMIT_START
STEP = 0.25e-12
RAMP = 8e-12
VDD = 0.7
CODES = [0, 1, 64, 127]
ERRORS_PS = [-16.0, -15.75, 0.5, 15.25]


def square(t, rises, falls, high=VDD):
    """Clock that starts low and crosses high/2 at the given rising and falling times, with linear ramps."""
    edges = np.sort(np.concatenate((rises, falls)))
    levels = high * (np.arange(edges.size + 1) % 2)
    times = np.column_stack((edges - RAMP / 2, edges + RAMP / 2)).ravel()
    values = np.column_stack((levels[:-1], levels[1:])).ravel()
    return np.interp(t, times, values)


def clock(t, highs, offset):
    """Rising edges at offset plus whole periods; the high time of each period is taken from highs."""
    rises = offset + PERIOD * np.arange(len(highs))
    return square(t, rises, rises + np.asarray(highs))


def stop():
    return START + len(CODES) * corrector.code_period() + 3 * PERIOD


def code_highs(errors_ps, transient_ps, offset, settled_after=0.7 * PERIOD):
    """High time of every period: periods that rise early in a code carry a transient, later ones its error."""
    highs = []
    for rise in offset + PERIOD * np.arange(int(stop() / PERIOD)):
        code = int(np.floor((rise - START) / corrector.code_period()))
        if rise < START or code >= len(errors_ps):
            highs.append(PERIOD / 2)
        elif rise - START - code * corrector.code_period() < settled_after:
            highs.append(PERIOD / 2 + transient_ps * 1e-12)
        else:
            highs.append(PERIOD / 2 + errors_ps[code] * 1e-12)
    return highs


def wave(clk_p_highs, dcc_highs, offset=100e-12):
    t = np.arange(0, stop(), STEP)
    return {
        "time": t,
        "v(vdd)": np.full(t.size, VDD),
        "v(clk_p)": clock(t, clk_p_highs, offset),
        "v(xclock.ck_dcc)": clock(t, dcc_highs, offset - 40e-12),
    }


# high time over whole periods
@pytest.mark.parametrize("begin", [1.0e-9, 1.0e-9 + 37e-12, 1.0e-9 + 101e-12])
def test_high_error_of_a_known_clock_at_any_phase(begin):
    t = np.arange(0, 2e-9, STEP)
    v = clock(t, [50e-12] * 16, 10e-12)
    assert corrector.high_error(t, v, VDD / 2, begin, 1) == pytest.approx(-12.5e-12, abs=1e-15)
    assert corrector.high_error(t, v, VDD / 2, begin, 3) == pytest.approx(-12.5e-12, abs=1e-15)


def test_high_error_is_positive_for_a_long_high_phase():
    t = np.arange(0, 2e-9, STEP)
    v = clock(t, [80e-12] * 16, 10e-12)
    assert corrector.high_error(t, v, VDD / 2, 1.0e-9, 2) == pytest.approx(17.5e-12, abs=1e-15)


def test_high_error_averages_alternating_periods():
    t = np.arange(0, 2e-9, STEP)
    v = clock(t, [60e-12, 70e-12] * 8, 10e-12)
    assert corrector.high_error(t, v, VDD / 2, 0.5e-9, 2) == pytest.approx(2.5e-12, abs=1e-15)


@pytest.mark.parametrize("periods", [0, -1, 1.5])
def test_high_error_needs_whole_periods(periods):
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(MeasureError):
        corrector.high_error(t, clock(t, [50e-12] * 16, 10e-12), VDD / 2, 0.5e-9, periods)


def test_high_error_outside_the_run_raises():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        corrector.high_error(t, clock(t, [50e-12] * 8, 10e-12), VDD / 2, 0.95e-9, 1)


def test_high_error_of_a_flat_line_raises():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        corrector.high_error(t, np.zeros(t.size), VDD / 2, 0.2e-9, 1)


# one run's analysis
@pytest.mark.parametrize("offset", [20e-12, 60e-12, 100e-12])
def test_analyse_takes_each_code_after_settling(offset):
    highs = code_highs(ERRORS_PS, transient_ps=30.0, offset=offset)
    result = corrector.analyse(wave(highs, highs, offset), CODES)
    assert result["error_ps"] == pytest.approx(ERRORS_PS, abs=0.01)


@pytest.mark.parametrize("offset", [20e-12, 100e-12])
def test_analyse_ignores_the_settling_periods(offset):
    highs = code_highs(ERRORS_PS, transient_ps=-40.0, offset=offset)
    result = corrector.analyse(wave(highs, highs, offset), CODES)
    assert result["error_ps"] == pytest.approx(ERRORS_PS, abs=0.01)


@pytest.mark.parametrize("transient_ps, narrowest_ps", [(-40.0, 22.5), (45.0, 17.5)])
def test_narrowest_phase_is_the_shorter_of_high_and_low(transient_ps, narrowest_ps):
    highs = code_highs(ERRORS_PS, transient_ps=0.0, offset=100e-12)
    narrow = code_highs(ERRORS_PS, transient_ps=transient_ps, offset=100e-12)
    result = corrector.analyse(wave(highs, narrow), CODES)
    assert result["narrowest_phase_ps"] == pytest.approx(narrowest_ps, abs=0.01)


def test_narrowest_phase_in_either_order():
    highs = code_highs(ERRORS_PS, transient_ps=0.0, offset=100e-12)
    narrow = list(highs)
    first, second = round(START / PERIOD) + 2, round(START / PERIOD) + 7
    narrow[first], narrow[second] = 30e-12, 100e-12
    assert corrector.analyse(wave(highs, narrow), CODES)["narrowest_phase_ps"] == pytest.approx(25.0, abs=0.01)
    narrow[first], narrow[second] = 100e-12, 30e-12
    assert corrector.analyse(wave(highs, narrow), CODES)["narrowest_phase_ps"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("node", ["v(clk_p)", "v(xclock.ck_dcc)"])
def test_a_swallowed_pulse_raises(node):
    highs = code_highs(ERRORS_PS, transient_ps=0.0, offset=100e-12)
    data = wave(highs, highs)
    t = data["time"]
    gap = (t > START + 5 * PERIOD) & (t < START + 6 * PERIOD + 50e-12)
    data[node] = np.where(gap, 0.0, data[node])
    with pytest.raises(MeasureError):
        corrector.analyse(data, CODES)


def test_a_run_that_ends_early_raises():
    highs = code_highs(ERRORS_PS, transient_ps=0.0, offset=100e-12)
    data = wave(highs, highs)
    keep = data["time"] < START + 3 * corrector.code_period()
    with pytest.raises(MeasureError):
        corrector.analyse({name: values[keep] for name, values in data.items()}, CODES)


def test_a_missing_vector_raises():
    highs = code_highs(ERRORS_PS, transient_ps=0.0, offset=100e-12)
    data = wave(highs, highs)
    del data["v(xclock.ck_dcc)"]
    with pytest.raises(KeyError):
        corrector.analyse(data, CODES)


# summary of a whole curve
def curve(errors):
    return {"codes": list(range(128)), "error_ps": list(errors), "narrowest_phase_ps": 30.0, "swallowed_codes": []}


def test_summary_of_a_straight_curve():
    errors = 0.25 * (np.arange(128) - 64) + 1.0
    figures = corrector.summary(curve(errors))
    assert figures["range_low_ps"] == pytest.approx(16.0)
    assert figures["range_high_ps"] == pytest.approx(15.75)
    assert figures["step_max_ps"] == pytest.approx(0.25)
    assert figures["falling_steps"] == 0
    assert figures["error_c64_ps"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_summary_finds_the_worst_step_and_falls(first, second):
    steps = np.full(127, 0.25)
    steps[10], steps[90] = first, second
    steps[40] = -0.1
    errors = np.concatenate(([0.0], np.cumsum(steps)))
    figures = corrector.summary(curve(errors))
    assert figures["step_max_ps"] == pytest.approx(0.5)
    assert figures["falling_steps"] == 1


def test_summary_needs_every_code():
    with pytest.raises(MeasureError):
        corrector.summary({"codes": list(range(64)), "error_ps": [0.0] * 64, "narrowest_phase_ps": 30.0})


# deck and arguments
def test_code_sources_hold_each_code():
    lines = corrector.code_sources([5, 6])
    bit0 = next(line for line in lines if line.startswith("vcode0 "))
    bit2 = next(line for line in lines if line.startswith("vcode2 "))
    assert "{1*vdd}" in bit0 and "{0*vdd}" in bit0
    assert "pwl(0.000000e+00 {1*vdd})" in bit2 and bit2.count("*vdd}") == 1


@pytest.mark.parametrize("codes", [[], [128], [-1], [3.5]])
def test_bad_codes_raise(codes):
    with pytest.raises(MeasureError):
        corrector.checked_codes(codes)


def test_codes_keep_their_order():
    assert corrector.checked_codes(np.array([5, 3, 4])) == [5, 3, 4]


@pytest.mark.parametrize("duty", [0.1, 0.95])
def test_an_input_duty_without_a_flat_top_raises(duty):
    with pytest.raises(MeasureError):
        corrector.deck("header.sp", "cells.sp", duty, [0], None)


def test_deck_loads_the_detector_only_when_asked():
    assert "duty_det" in corrector.deck("header.sp", "cells.sp", 0.45, [0], [])
    assert "duty_det" not in corrector.deck("header.sp", "cells.sp", 0.45, [0], None)
    assert "num_threads=1" in corrector.deck("header.sp", "cells.sp", 0.45, [0], None)


DETECTOR_CELL = """
.subckt other a b
C1 a b 1p
.ends
.subckt duty_det clk_p clk_n chop strobe det_out vdd vss
R1_p clk_p mid_p 4k
C1_p mid_p vss {0.1p*cap_scale}
C2_p avg_p vss {0.5p*cap_scale}
C3 clk_n avg_p 1f
Cw_cmp cmp vss {0.15f*cap_scale}
.ends
"""


def test_detector_presets_start_its_own_capacitors_at_half_supply():
    assert corrector.detector_presets(DETECTOR_CELL) == [
        ".ic v(xdetector.mid_p)={vdd/2}", ".ic v(xdetector.avg_p)={vdd/2}"]


def test_detector_presets_need_the_detector():
    with pytest.raises(MeasureError):
        corrector.detector_presets(".subckt other a b\nC1 a b 1p\n.ends\n")


def test_a_netlist_without_the_existing_detector_raises(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/duty_det.sp").write_text(".subckt duty_det clk_p clk_n chop strobe det_out vdd vss\n.ends\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt dcc ck_in c0 c1 c2 c3 c4 c5 c6 ck_out vdd vss\n.ends\n")
    monkeypatch.setattr(corrector, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        corrector.curve(tmp_path / "header.sp", netlist, tmp_path / "run", 0.45, [0])


def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(MeasureError):
        corrector.curve(tmp_path / "header.sp", tmp_path / "absent.sp", tmp_path / "run", 0.45, [0])


# narrowest phase that the loads accept
WIDTHS = [30e-12, 20e-12, 10e-12]


def limit_wave(failing):
    """Divider, latch and probe synchroniser that work in every block except those listed as (phase, width)."""
    blocks, periods = corrector.width_pattern(WIDTHS)
    t = np.arange(0, LIMIT_START + len(blocks) * periods * PERIOD + PERIOD, STEP)
    divider = np.zeros(t.size)
    probe = np.ones(t.size)
    for index, (kind, width, _) in enumerate(blocks):
        block = LIMIT_START + index * periods * PERIOD
        inside = (t >= block + 10e-12) & (t < block + periods * PERIOD + 10e-12)
        probe[inside] = 0.0
        if (kind, width) in failing:
            continue
        for period in range(periods):
            rise = block + 30e-12 + period * PERIOD
            divider[(t >= rise) & (t < rise + PERIOD)] = period % 2
        probe[inside & (t >= block + (corrector.LIMIT_RESET + 2) * PERIOD)] = 1.0
    return {"time": t, "v(vdd)": np.full(t.size, VDD), "v(ck_dcc)": np.zeros(t.size),
            "v(clk4g_i)": VDD * divider, "v(main_d0b)": VDD * divider, "v(probe_out)": VDD * probe}, blocks, periods


def test_width_pattern_narrows_each_phase_in_turn():
    blocks, periods = corrector.width_pattern([10e-12, 30e-12, 20e-12])
    assert [(kind, width) for kind, width, _ in blocks] == [
        ("high", 30e-12), ("high", 20e-12), ("high", 10e-12), ("low", 30e-12), ("low", 20e-12), ("low", 10e-12)]
    assert blocks[0][2] == pytest.approx(30e-12)
    assert blocks[3][2] == pytest.approx(PERIOD - 30e-12)
    assert periods == corrector.LIMIT_PERIODS


@pytest.mark.parametrize("widths", [[], [0.0], [70e-12]])
def test_width_pattern_refuses_impossible_widths(widths):
    with pytest.raises(MeasureError):
        corrector.width_pattern(widths)


def test_limit_when_every_block_passes():
    data, blocks, periods = limit_wave(failing=[])
    result = corrector.width_analyse(data, blocks, periods)
    assert result["limit_high_ps"] == pytest.approx(10.0)
    assert result["limit_low_ps"] == pytest.approx(10.0)
    assert all(row["passed"] for row in result["blocks"])


@pytest.mark.parametrize("failing, high, low", [
    ([("high", 10e-12)], 20.0, 10.0),
    ([("low", 20e-12), ("low", 10e-12)], 10.0, 30.0),
])
def test_limit_is_the_last_width_before_a_failure(failing, high, low):
    data, blocks, periods = limit_wave(failing)
    result = corrector.width_analyse(data, blocks, periods)
    assert result["limit_high_ps"] == pytest.approx(high)
    assert result["limit_low_ps"] == pytest.approx(low)
    assert result["limit_ps"] == pytest.approx(max(high, low))


def test_a_pass_after_a_failure_does_not_lower_the_limit():
    data, blocks, periods = limit_wave(failing=[("high", 20e-12)])
    assert corrector.width_analyse(data, blocks, periods)["limit_high_ps"] == pytest.approx(30.0)


def test_a_synchroniser_that_never_releases_fails_its_block():
    data, blocks, periods = limit_wave(failing=[])
    block = LIMIT_START + 4 * periods * PERIOD
    t = data["time"]
    data["v(probe_out)"] = np.where((t > block) & (t < block + periods * PERIOD), 0.0, data["v(probe_out)"])
    result = corrector.width_analyse(data, blocks, periods)
    assert result["limit_low_ps"] == pytest.approx(30.0)


def test_a_limit_beyond_the_widest_phase_raises():
    data, blocks, periods = limit_wave(failing=[("high", 30e-12)])
    with pytest.raises(MeasureError):
        corrector.width_analyse(data, blocks, periods)


def test_a_short_limit_run_raises():
    data, blocks, periods = limit_wave(failing=[])
    keep = data["time"] < LIMIT_START + 2 * periods * PERIOD
    with pytest.raises(MeasureError):
        corrector.width_analyse({name: values[keep] for name, values in data.items()}, blocks, periods)


def test_a_swallowed_pulse_is_listed_when_allowed():
    highs = code_highs(ERRORS_PS, transient_ps=0.0, offset=100e-12)
    data = wave(highs, highs)
    t = data["time"]
    second = START + corrector.code_period()
    gap = (t > second) & (t < second + corrector.code_period())
    data["v(xclock.ck_dcc)"] = np.where(gap, 0.0, data["v(xclock.ck_dcc)"])
    data["v(clk_p)"] = np.where(gap, 0.0, data["v(clk_p)"])
    result = corrector.analyse(data, CODES, allow_swallow=True)
    assert result["swallowed_codes"] == [1]
    assert result["narrowest_phase_ps"] == 0.0
    assert result["error_ps"][1] == pytest.approx(-62.5, abs=0.01)
    assert result["error_ps"][2] == pytest.approx(ERRORS_PS[2], abs=0.01)


# short training curve
def straight(slope=0.25, zero=66.4):
    return [slope * (code - zero) for code in range(128)]


def test_coarse_codes_take_every_eighth_code_and_the_top():
    codes = corrector.coarse_codes()
    assert codes[:3] == [0, 8, 16] and codes[-2:] == [120, 127] and len(codes) == 17


def test_filled_interpolates_between_measured_codes():
    errors = corrector.filled({0: -16.0, 8: -14.0, 127: 15.75})
    assert errors[4] == pytest.approx(-15.0)
    assert errors[8] == pytest.approx(-14.0)
    assert errors[127] == pytest.approx(15.75)
    assert len(errors) == 128


@pytest.mark.parametrize("measured", [{}, {0: 1.0, 120: 2.0}, {8: 1.0, 127: 2.0}, {0: 1.0, 127: float("nan")}])
def test_filled_needs_both_end_codes_and_numbers(measured):
    with pytest.raises(MeasureError):
        corrector.filled(measured)


def test_rest_points_of_a_known_detector():
    figures = {"gain_mv_per_ps": 10.0, "offset_mv": 20.0, "ripple_mv": 1.0}
    assert corrector.rest_points(figures) == pytest.approx([-2.1, 1.9, -0.1])


def test_rest_points_follow_the_sign_of_the_offset():
    figures = {"gain_mv_per_ps": 10.0, "offset_mv": -20.0, "ripple_mv": 0.0}
    assert corrector.rest_points(figures) == pytest.approx([2.0, -2.0, 0.0])


@pytest.mark.parametrize("figures", [{"gain_mv_per_ps": 0.0, "offset_mv": 0.0, "ripple_mv": 0.0},
                                     {"gain_mv_per_ps": 11.0, "offset_mv": 0.0},
                                     {"gain_mv_per_ps": 11.0, "offset_mv": "1m", "ripple_mv": 0.0},
                                     {"gain_mv_per_ps": float("nan"), "offset_mv": 0.0, "ripple_mv": 0.0}])
def test_rest_points_of_garbled_figures_raise(figures):
    with pytest.raises(MeasureError):
        corrector.rest_points(figures)


def test_rest_window_spans_the_crossing_with_its_margin():
    # the curve crosses zero between codes 66 and 67
    assert corrector.rest_window(straight(), [0.0], margin=4) == list(range(62, 72))
    assert corrector.rest_window(straight(), [0.0]) == list(range(66 - corrector.REST_MARGIN, 68 + corrector.REST_MARGIN))


@pytest.mark.parametrize("levels", [[-2.0, 2.0], [2.0, -2.0]])
def test_rest_window_covers_every_level_in_either_order(levels):
    # -2 ps lies between codes 58 and 59, +2 ps between 74 and 75
    window = corrector.rest_window(straight(), levels, margin=2)
    assert window == list(range(56, 62)) + list(range(72, 78))


def test_rest_window_of_an_unreachable_level_is_the_end_code():
    assert corrector.rest_window(straight(), [-40.0], margin=3) == [0, 1, 2, 3]
    assert corrector.rest_window(straight(), [40.0], margin=3) == [124, 125, 126, 127]


def test_rest_window_of_a_folded_curve_spans_every_crossing():
    errors = straight()
    errors[100:110] = [-1.0] * 10
    window = corrector.rest_window(errors, [0.0], margin=1)
    assert window[0] == 65 and window[-1] == 111


@pytest.mark.parametrize("errors, levels", [(straight()[:127], [0.0]), (straight()[:127] + [float("nan")], [0.0]),
                                            (straight(), []), (straight(), [float("inf")])])
def test_rest_window_of_garbled_input_raises(errors, levels):
    with pytest.raises(MeasureError):
        corrector.rest_window(errors, levels)


class FakeSweeps:
    """Stands in for corrector.curve: a known curve, with each run's codes recorded."""

    def __init__(self, errors, settle_ps=0.0):
        self.errors = errors
        self.settle_ps = settle_ps
        self.runs = []
        self.aligned = []

    def __call__(self, header, netlist, folder, duty, codes, allow_swallow=False, aligned=True):
        codes = list(codes)
        self.runs.append(codes)
        self.aligned.append(aligned)
        # a code reached by a jump reads a little off, as a coarse pass's codes do
        errors = [self.errors[code] + (self.settle_ps if k and code - codes[k - 1] != 1 else 0.0)
                  for k, code in enumerate(codes)]
        return {"input_duty": duty, "codes": codes, "error_ps": errors, "narrowest_phase_ps": 40.0 + len(self.runs),
                "swallowed_codes": [], "detector_loaded": True}


def test_short_curve_measures_the_coarse_codes_then_the_rest_window(monkeypatch, tmp_path):
    fake = FakeSweeps(straight(), settle_ps=0.05)
    monkeypatch.setattr(corrector, "curve", fake)
    result = corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.45, [0.0], margin=4)
    assert fake.runs == [corrector.coarse_codes(), list(range(62, 72))]
    assert fake.aligned == [False, True]
    assert result["fine_codes"] == list(range(62, 72))
    assert result["measured_codes"] == sorted(set(corrector.coarse_codes()) | set(range(62, 72)))
    # the fine pass replaces the coarse value at code 64, and codes outside are interpolated
    assert result["error_ps"][64] == pytest.approx(straight()[64])
    assert result["error_ps"][20] == pytest.approx(straight()[20] + 0.05)
    assert result["narrowest_phase_ps"] == 41.0 and result["codes"] == list(range(128))


def test_short_curve_extends_only_the_codes_that_it_lacks(monkeypatch, tmp_path):
    fake = FakeSweeps(straight())
    monkeypatch.setattr(corrector, "curve", fake)
    first = corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.45, [0.0], margin=4)
    again = corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.45, [0.1], margin=4, earlier=first)
    assert len(fake.runs) == 2 and again["measured_codes"] == first["measured_codes"]
    wider = corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.45, [-2.0, 0.0], margin=4, earlier=first)
    assert fake.runs[-1] == list(range(54, 62))
    assert wider["fine_codes"] == list(range(54, 72))


def test_short_curve_refuses_an_earlier_curve_of_another_duty(monkeypatch, tmp_path):
    monkeypatch.setattr(corrector, "curve", FakeSweeps(straight()))
    first = corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.45)
    with pytest.raises(MeasureError):
        corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.55, earlier=first)
    with pytest.raises(MeasureError):
        corrector.short_curve("header.sp", "cells.sp", tmp_path, 0.45, earlier={"input_duty": 0.45})


def duty_trace(codes, chop=0):
    return [{"time_ns": 10.0 * k, "loop": "duty", "chop": chop, "code": code, "bit": 0} for k, code in enumerate(codes)]


NOMINAL = {"gain_mv_per_ps": 10.0, "offset_mv": 0.0, "ripple_mv": 0.0}


def known_curve(measured):
    return {"measured_codes": sorted(measured), "error_ps": straight()}


def test_unsafe_codes_of_a_trace_that_stays_on_measured_codes():
    # straight() turns between codes 66 and 67
    trace = duty_trace([64, 96, 80, 72, 68, 66, 67, 66, 67]) + [{"loop": "swing", "code": 3}]
    curve = known_curve(set(corrector.coarse_codes()) | set(range(64, 70)))
    assert corrector.unsafe_codes(trace, 66, curve, NOMINAL) == []


def test_an_interpolated_code_far_from_the_turn_is_safe_and_a_near_one_is_not():
    trace = duty_trace([64, 96, 80, 72, 68, 66, 67, 66, 67])
    curve = known_curve(set(corrector.coarse_codes()) | {66, 67})
    # code 68 lies 0.4 ps above the turn, and the trained code must be measured
    assert corrector.unsafe_codes(trace, 66, curve, NOMINAL) == []
    assert corrector.unsafe_codes(trace, 66, curve, NOMINAL, guard=0.5) == [68]
    assert corrector.unsafe_codes(trace, 68, curve, NOMINAL) == [68]


@pytest.mark.parametrize("chop, offset_mv, unsafe", [(0, 4.0, []), (1, 4.0, [68]), (0, -4.0, [68]), (1, -4.0, [])])
def test_unsafe_codes_follow_the_turn_of_each_chop_state(chop, offset_mv, unsafe):
    # code 68 reads 0.4 ps, and an offset of 4 mV puts the straight turn at -0.4 ps and the swapped one at +0.4 ps
    curve = known_curve(set(corrector.coarse_codes()) | {66})
    figures = dict(NOMINAL, offset_mv=offset_mv)
    assert corrector.unsafe_codes(duty_trace([68], chop), 66, curve, figures) == unsafe


@pytest.mark.parametrize("trace", [[], [{"loop": "swing", "code": 3}], [{"code": 64}], duty_trace([128]),
                                   [{"loop": "duty", "code": "64", "chop": 0}], ["duty 64"],
                                   [{"loop": "duty", "code": 64}], duty_trace([64], chop=2)])
def test_unsafe_codes_of_a_garbled_trace_raise(trace):
    with pytest.raises(MeasureError):
        corrector.unsafe_codes(trace, 64, known_curve(range(128)), NOMINAL)


# phase sweep, one period a code
HOLD = corrector.PHASE_PERIODS * PERIOD
PHASE_CODES = [0, 1, 2, 3, 4, 5]
UNIFORM = (corrector.uniform_starts(len(PHASE_CODES), HOLD), len(PHASE_CODES) * HOLD)


def phase_wave(dcc_highs, clk_p_highs=None, offset=100e-12):
    t = np.arange(0, START + (len(PHASE_CODES) + 3) * HOLD, STEP)
    count = int(t[-1] / PERIOD) + 1
    clk_p = [PERIOD / 2] * count if clk_p_highs is None else clk_p_highs
    return {"time": t, "v(vdd)": np.full(t.size, VDD), "v(clk_p)": clock(t, clk_p, offset),
            "v(xclock.ck_dcc)": clock(t, dcc_highs, offset - 40e-12)}


def test_phases_find_the_narrowest_high_and_low_phase():
    count = int((START + 9 * HOLD) / PERIOD) + 1
    highs = [PERIOD / 2] * count
    highs[round(START / PERIOD) + 2] = 30e-12
    result = corrector.phases(phase_wave(highs), PHASE_CODES, *UNIFORM)
    assert result == {"narrowest_phase_ps": pytest.approx(30.0, abs=0.01), "swallowed_codes": []}
    highs[round(START / PERIOD) + 2] = 100e-12
    assert corrector.phases(phase_wave(highs), PHASE_CODES, *UNIFORM)["narrowest_phase_ps"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(30e-12, 33e-12), (33e-12, 30e-12)])
def test_phases_take_the_narrowest_in_either_order(first, second):
    count = int((START + 9 * HOLD) / PERIOD) + 1
    highs = [PERIOD / 2] * count
    highs[round(START / PERIOD) + 1], highs[round(START / PERIOD) + 4] = first, second
    assert corrector.phases(phase_wave(highs), PHASE_CODES, *UNIFORM)["narrowest_phase_ps"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("node", ["v(xclock.ck_dcc)", "v(clk_p)"])
@pytest.mark.parametrize("at", [0.05, 0.5, 0.95])
def test_phases_find_a_swallowed_pulse_at_any_phase_of_a_code(node, at):
    count = int((START + 9 * HOLD) / PERIOD) + 1
    data = phase_wave([PERIOD / 2] * count)
    t = data["time"]
    rise = START + 2 * HOLD + at * HOLD
    data[node] = np.where((t > rise) & (t < rise + PERIOD), data[node][np.searchsorted(t, rise)], data[node])
    result = corrector.phases(data, PHASE_CODES, *UNIFORM)
    # the held level joins the phases either side, so the codes about the gap are listed
    swallowed = result["swallowed_codes"]
    assert result["narrowest_phase_ps"] == 0.0
    assert 2 in swallowed and set(swallowed) <= {1, 2, 3, 4}
    assert swallowed == list(range(swallowed[0], swallowed[-1] + 1))


def test_phases_of_a_stopped_clock_list_every_code():
    data = phase_wave([PERIOD / 2] * 40)
    data["v(xclock.ck_dcc)"] = np.zeros(data["time"].size)
    assert corrector.phases(data, PHASE_CODES, *UNIFORM)["swallowed_codes"] == PHASE_CODES


def test_phases_of_a_short_run_raise():
    data = phase_wave([PERIOD / 2] * 40)
    keep = data["time"] < START + 3 * HOLD
    with pytest.raises(MeasureError):
        corrector.phases({name: values[keep] for name, values in data.items()}, PHASE_CODES, *UNIFORM)


def test_phases_without_a_supply_raise():
    data = phase_wave([PERIOD / 2] * 40)
    data["v(vdd)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError):
        corrector.phases(data, PHASE_CODES, *UNIFORM)


def test_phase_sweep_holds_the_end_codes_a_code_period_and_the_rest_one_period():
    starts, end = corrector.phase_starts(10)
    holds = np.diff(starts + [end]) / PERIOD
    assert holds == pytest.approx([2.5] * 4 + [1.0] * 2 + [2.5] * 4)
    # the last codes change at the phases that a sweep of every code gives them
    assert (np.array(starts[-4:]) / PERIOD) % 1 == pytest.approx([0.0, 0.5, 0.0, 0.5])


def test_phase_deck_runs_to_the_end_of_the_last_code(monkeypatch, tmp_path):
    decks = []

    def run(folder, header, netlist, duty, codes, presets, starts=None, end=None, loads=True):
        decks.append(corrector.deck(header, netlist, duty, codes, presets, starts, end, loads))
        raise MeasureError("stop after the deck")

    monkeypatch.setattr(corrector, "run_clock", run)
    monkeypatch.setattr(corrector, "clock_presets", lambda netlist: None)
    with pytest.raises(MeasureError):
        corrector.phase_sweep("header.sp", "cells.sp", tmp_path, 0.35, list(range(10)))
    assert f"tran 0.25p {START + 22 * PERIOD + 10e-12:.6e} " in decks[0]
    bit0 = next(line for line in decks[0].splitlines() if line.startswith("vcode0 "))
    assert f"{START + 2.5 * PERIOD - corrector.CODE_EDGE / 2:.6e} {{0*vdd}}" in bit0
    assert f"{START + 12 * PERIOD + corrector.CODE_EDGE / 2:.6e} {{0*vdd}}" in bit0


def test_phase_deck_holds_the_clock_path_without_the_lane_loads(monkeypatch, tmp_path):
    decks = []

    def run(folder, header, netlist, duty, codes, presets, starts=None, end=None, loads=True):
        decks.append(corrector.deck(header, netlist, duty, codes, presets, starts, end, loads))
        raise MeasureError("stop after the deck")

    monkeypatch.setattr(corrector, "run_clock", run)
    monkeypatch.setattr(corrector, "clock_presets", lambda netlist: [])
    with pytest.raises(MeasureError):
        corrector.phase_sweep("header.sp", "cells.sp", tmp_path, 0.65, list(range(10)))
    with pytest.raises(MeasureError):
        corrector.curve("header.sp", "cells.sp", tmp_path, 0.45, [0, 1])
    bare, loaded = decks
    assert "xclock ck8_p ck8_n" in bare and "cw_clk_p clk_p 0" in bare and "cw_clk_n clk_n 0" in bare
    for instance in ("xmain_mux", "xpre_d0", "xrst_sync", "xdiv_4g", "xdetector"):
        assert instance not in bare and instance in loaded


def test_a_bare_deck_refuses_the_detector():
    with pytest.raises(MeasureError):
        corrector.deck("header.sp", "cells.sp", 0.45, [0], [], loads=False)


@pytest.mark.parametrize("starts, end", [([0.0, 1e-10], 1e-10), ([0.0], 1e-10), ([0.0, 2e-10, 1e-10], 3e-10)])
def test_phases_of_garbled_holds_raise(starts, end):
    with pytest.raises(MeasureError):
        corrector.phases(phase_wave([PERIOD / 2] * 40), [0, 1, 2][:max(len(starts), 2)], starts, end)


def test_phases_list_the_codes_of_an_uneven_sweep():
    data = phase_wave([PERIOD / 2] * 40)
    t = data["time"]
    # codes of 2, 1 and 2 periods; clk_p loses its pulse at 1.35 ns and stays low from 1.275 to 1.475 ns
    starts, end = [0.0, 2 * PERIOD, 3 * PERIOD], 5 * PERIOD
    stopped = (t > START + 2.2 * PERIOD) & (t < START + 3.4 * PERIOD)
    data["v(clk_p)"] = np.where(stopped, 0.0, data["v(clk_p)"])
    result = corrector.phases(data, [7, 8, 9], starts, end)
    assert result["swallowed_codes"] == [8, 9] and result["narrowest_phase_ps"] == 0.0


def test_default_deck_holds_each_code_a_code_period():
    text = corrector.deck("header.sp", "cells.sp", 0.45, [0, 1], None)
    assert f"tran 0.25p {START + 2 * corrector.code_period() + 10e-12:.6e} " in text


def test_code_starts_keep_a_full_sweep_divider_phase():
    starts = [start / PERIOD for start in corrector.code_starts([0, 1, 2, 8, 16, 120, 127, 3])]
    assert starts == pytest.approx([0.0, 2.5, 5.0, 8.0, 12.0, 16.0, 19.5, 23.5])
    first = corrector.code_starts([59, 60])
    assert [start / PERIOD for start in first] == pytest.approx([1.5, 4.0])


@pytest.mark.parametrize("codes", [[5, 6, 7, 8], [0, 64, 127], [127, 0, 33]])
def test_code_starts_leave_each_code_at_least_a_code_period(codes):
    starts = np.array(corrector.code_starts(codes)) / PERIOD
    assert np.all(np.diff(starts) >= corrector.CODE_PERIODS - 1e-9)
    assert np.all(np.diff(starts) < corrector.CODE_PERIODS + corrector.DIVIDER_PERIODS)
    phases = (starts - np.array(codes) * corrector.CODE_PERIODS) % corrector.DIVIDER_PERIODS
    assert np.minimum(phases, corrector.DIVIDER_PERIODS - phases) == pytest.approx(np.zeros(len(codes)), abs=1e-9)


def test_a_sweep_of_every_code_keeps_the_code_period():
    assert corrector.code_starts(range(128)) == pytest.approx(corrector.uniform_starts(128))


def test_codes_start_at_the_divider_phase_of_a_whole_number_of_its_periods():
    periods = corrector.START / PERIOD
    assert periods == pytest.approx(round(periods)) and round(periods) % corrector.DIVIDER_PERIODS == 0
    assert corrector.LIMIT_START - corrector.LIMIT_WARMUP * PERIOD > 0


@pytest.mark.parametrize("narrow, wide", [(2, 4), (4, 2)])
def test_narrowest_codes_pick_the_narrowest_phase_first(narrow, wide):
    count = int((START + 9 * HOLD) / PERIOD) + 1
    highs = [PERIOD / 2] * count
    highs[round(START / PERIOD) + narrow], highs[round(START / PERIOD) + wide] = 30e-12, 40e-12
    wave = phase_wave(highs)
    assert corrector.narrowest_codes(wave, PHASE_CODES, *UNIFORM, 1) == [narrow]
    assert corrector.narrowest_codes(wave, PHASE_CODES, *UNIFORM, 2) == sorted([narrow, wide])


def test_narrowest_codes_of_a_stopped_clock_or_supply_raise():
    data = phase_wave([PERIOD / 2] * 40)
    stopped = dict(data, **{"v(xclock.ck_dcc)": np.zeros(data["time"].size)})
    with pytest.raises(MeasureError):
        corrector.narrowest_codes(stopped, PHASE_CODES, *UNIFORM, 2)
    unpowered = dict(data, **{"v(vdd)": np.zeros(data["time"].size)})
    with pytest.raises(MeasureError):
        corrector.narrowest_codes(unpowered, PHASE_CODES, *UNIFORM, 2)


@pytest.mark.parametrize("lost, narrowest", [([], 28.0), ([9], 0.0)])
def test_phase_sweep_runs_its_narrowest_codes_again_loaded(monkeypatch, tmp_path, lost, narrowest):
    runs = []

    def run(folder, header, netlist, duty, codes, presets, starts=None, end=None, loads=True):
        runs.append({"codes": list(codes), "loads": loads})
        return {"run": len(runs)}

    def phases(wave, codes, starts, end, start=START):
        return {"narrowest_phase_ps": 28.0, "swallowed_codes": []} if wave["run"] == 1 else \
            {"narrowest_phase_ps": 27.0, "swallowed_codes": lost}

    monkeypatch.setattr(corrector, "run_clock", run)
    monkeypatch.setattr(corrector, "clock_presets", lambda netlist: [])
    monkeypatch.setattr(corrector, "phases", phases)
    monkeypatch.setattr(corrector, "narrowest_codes", lambda wave, codes, starts, end, count: [0, 9])
    result = corrector.phase_sweep("header.sp", "cells.sp", tmp_path, 0.35, list(range(10)))
    assert runs == [{"codes": list(range(10)), "loads": False}, {"codes": [0, 9], "loads": True}]
    assert result["narrowest_phase_ps"] == narrowest and result["swallowed_codes"] == lost
    assert result["loaded_codes"] == [0, 9]
