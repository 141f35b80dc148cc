import numpy as np
import pytest

from gialt import dcc_bench, detector
from gialt.measure import MeasureError

VDD = 0.7
PERIOD = detector.PERIOD
STEP = 0.5e-12
RAMP = 10e-12


def square(t, high_time, delay=0.0, period=PERIOD, high=VDD):
    """Trapezoid clock whose high time at VDD/2 is high_time, rising at delay + k period."""
    phase = (t - delay) % period
    rise = np.clip((phase + RAMP / 2) / RAMP, 0, 1)
    fall = np.clip((high_time + RAMP / 2 - phase) / RAMP, 0, 1)
    wrap = np.clip((phase - (period - RAMP / 2)) / RAMP, 0, 1)
    return high * np.maximum(np.minimum(rise, fall), wrap)


# clock duty
def test_high_error_of_a_short_high_phase():
    t = np.arange(0, 2e-9, STEP)
    assert detector.high_error(t, square(t, 60e-12), VDD / 2, 0.3e-9, 1.8e-9) == pytest.approx(-2.5e-12, abs=0.02e-12)


def test_high_error_of_the_complement_has_the_other_sign():
    t = np.arange(0, 2e-9, STEP)
    clock = VDD - square(t, 60e-12)
    assert detector.high_error(t, clock, VDD / 2, 0.3e-9, 1.8e-9) == pytest.approx(2.5e-12, abs=0.02e-12)


def test_high_error_fails_on_a_swallowed_pulse():
    t = np.arange(0, 2e-9, STEP)
    clock = np.where((t > 0.8e-9) & (t < 0.95e-9), 0.0, square(t, 62.5e-12))
    with pytest.raises(MeasureError):
        detector.high_error(t, clock, VDD / 2, 0.3e-9, 1.8e-9)


# time constant
def lag(t, tau, start=-0.04, target=0.04, at=detector.STEP_AT):
    return np.where(t <= at, start, target + (start - target) * np.exp(-(t - at) / tau))


@pytest.mark.parametrize("start, target", [(-0.04, 0.04), (0.04, -0.04)])
def test_step_tau_of_a_first_order_lag(start, target):
    t = np.linspace(0, 80e-9, 20001)
    inputs = np.where(t <= detector.STEP_AT, start, target)
    assert detector.step_tau(t, inputs, lag(t, 7.9e-9, start, target)) == pytest.approx(7.9e-9, rel=0.01)


def test_step_tau_fails_where_the_average_misses_the_input():
    t = np.linspace(0, 80e-9, 20001)
    inputs = np.where(t <= detector.STEP_AT, -0.04, 0.04)
    with pytest.raises(MeasureError):
        detector.step_tau(t, inputs, lag(t, 7.9e-9) - 0.005)


@pytest.mark.parametrize("inputs", [np.zeros(20001), np.zeros(20000)])
def test_step_tau_fails_without_a_step(inputs):
    t = np.linspace(0, 80e-9, 20001)
    with pytest.raises(MeasureError):
        detector.step_tau(t, inputs, np.zeros(20001))


# chop
def chop_wave(outputs):
    t = np.arange(0, detector.STEP_STOP, 5e-12)
    strobe = np.zeros(t.size)
    out = np.zeros(t.size)
    for rise, level in zip(detector.CHOP_STROBES, outputs):
        strobe[(t >= rise) & (t < rise + detector.STROBE_HIGH)] = VDD
        out[t >= rise + 100e-12] = level * VDD
    return {"time": t, "v(vdd)": np.full(t.size, VDD), "v(strobe)": strobe, "v(det_out)": out}


def test_chop_swaps_the_decision():
    detector.chop_check(chop_wave(detector.CHOP_EXPECTED))


@pytest.mark.parametrize("outputs", [(0, 1, 1, 1, 1), (1, 0, 0, 1, 1), (0, 1, 1, 0)])
def test_chop_that_does_not_swap_fails(outputs):
    with pytest.raises(MeasureError):
        detector.chop_check(chop_wave(outputs))


# comparator decisions
def comparator_wave(offset_mv, latency=100e-12, inverted=False, schedule=None, hysteresis_mv=0.0):
    """Strobes, and a det_out that settles latency after each rise on the input plus offset."""
    schedule = detector.comparator_schedule() if schedule is None else np.asarray(schedule)
    t = np.arange(0, detector.FIRST_STROBE + len(schedule) * detector.STROBE_PERIOD, 1e-12)
    since = t - detector.FIRST_STROBE
    index = np.floor(since / detector.STROBE_PERIOD).astype(int)
    phase = since - index * detector.STROBE_PERIOD
    strobe = np.where((since >= 0) & (phase < detector.STROBE_HIGH), VDD, 0.0)

    # the input changes after the strobe falls and holds through the next rise
    held = np.clip(np.where(phase < detector.STROBE_HIGH + 40e-12, index, index + 1), 0, len(schedule) - 1)
    difference = schedule[held] * 1e-3
    decided = []
    for value in schedule:
        last = decided[-1] if decided else 0
        decided.append((value + offset_mv + (hysteresis_mv if last else -hysteresis_mv) > 0) != inverted)
    decided = np.array(decided)
    shown = np.where(phase >= latency, index, index - 1)
    out = np.where(shown >= 0, decided[np.clip(shown, 0, None)], 0) * VDD
    return {"time": t, "v(vdd)": np.full(t.size, VDD), "v(strobe)": strobe, "v(det_out)": out,
            "v(in_p)": VDD / 2 + difference / 2, "v(in_n)": VDD / 2 - difference / 2}, len(schedule)


def two_decks(offset_mv, hysteresis_mv=0.0):
    """Figures of the coarse deck and the fine deck that it asks for, on a modelled comparator."""
    schedule = detector.comparator_schedule()
    inputs, outputs, delays = detector.decisions(*comparator_wave(offset_mv, schedule=schedule,
                                                                  hysteresis_mv=hysteresis_mv))
    coarse = detector.comparator_figures(inputs, outputs, delays)
    fine = detector.fine_schedule(schedule, outputs)
    inputs, outputs, _ = detector.decisions(*comparator_wave(offset_mv, schedule=fine, hysteresis_mv=hysteresis_mv))
    return coarse, fine, detector.ramp_trips(inputs, outputs, detector.FINE_STROBES)


@pytest.mark.parametrize("offset_mv", [0.6, -0.6, 0.0, 0.85])
def test_offset_is_minus_the_trip_point(offset_mv):
    _, _, figures = two_decks(offset_mv)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.13)


def test_coarse_deck_alone_reads_the_offset_to_half_its_step():
    coarse, _, _ = two_decks(0.6)
    assert coarse["offset_mv"] == pytest.approx(0.5)


def test_hysteresis_shows_as_trip_points_apart():
    _, _, figures = two_decks(0.0, hysteresis_mv=0.7)
    assert figures["trip_up_mv"] == pytest.approx(0.7, abs=0.13)
    assert figures["trip_down_mv"] == pytest.approx(-0.7, abs=0.13)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.13)


def test_fine_ramps_cross_each_coarse_change_on_the_coarse_grid():
    schedule = detector.comparator_schedule()
    outputs = np.concatenate(((schedule[:detector.TOGGLES] > 0), schedule[detector.TOGGLES:][:9] > 0.5,
                              schedule[detector.TOGGLES:][9:] > -1.5)).astype(int)
    fine = detector.fine_schedule(schedule, outputs)
    assert fine[:7] == pytest.approx([-0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.25])
    assert fine[7:] == pytest.approx([-0.75, -1.0, -1.25, -1.5, -1.75, -2.0, -2.25])


@pytest.mark.parametrize("ramp", [[0, 0, 1, 0, 1, 1, 1, 1, 1], [0] * 9])
def test_fine_schedule_needs_one_coarse_change(ramp):
    schedule = detector.comparator_schedule()
    outputs = np.concatenate(((schedule[:detector.TOGGLES] > 0), ramp, schedule[detector.TOGGLES:][9:] > 0)).astype(int)
    with pytest.raises(MeasureError):
        detector.fine_schedule(schedule, outputs)


def test_fine_schedule_needs_a_decision_for_each_input():
    schedule = detector.comparator_schedule()
    with pytest.raises(MeasureError):
        detector.fine_schedule(schedule, (schedule > 0).astype(int)[:-1])


def test_offset_beyond_the_alternating_input_fails():
    with pytest.raises(MeasureError):
        detector.comparator_figures(*detector.decisions(*comparator_wave(1.3)))


def test_latency_from_strobe_to_output():
    figures = detector.comparator_figures(*detector.decisions(*comparator_wave(0.0, latency=150e-12)))
    assert figures["latency_ns"] == pytest.approx(0.150, abs=0.003)


def test_inverted_comparator_fails():
    with pytest.raises(MeasureError):
        detector.comparator_figures(*detector.decisions(*comparator_wave(0.0, inverted=True)))


def test_trip_point_outside_the_ramp_fails():
    with pytest.raises(MeasureError):
        detector.comparator_figures(*detector.decisions(*comparator_wave(detector.RAMP_SPAN_MV + 1)))


def test_fine_ramp_without_its_change_fails():
    _, fine, _ = two_decks(0.6)
    inputs, outputs, _ = detector.decisions(*comparator_wave(0.6 + 2.0, schedule=fine))
    with pytest.raises(MeasureError):
        detector.ramp_trips(inputs, outputs, detector.FINE_STROBES)


def test_output_between_levels_at_a_strobe_fails():
    wave, count = comparator_wave(0.0)
    wave["v(det_out)"] = np.full(wave["time"].size, VDD / 2)
    with pytest.raises(MeasureError):
        detector.decisions(wave, count)


def test_trip_point_needs_one_change():
    inputs = np.linspace(-4, 4, 9)
    with pytest.raises(MeasureError):
        detector.trip_point(inputs, np.array([0, 0, 1, 0, 1, 1, 1, 1, 1]), True)
    assert detector.trip_point(inputs, np.array([0, 0, 0, 0, 0, 1, 1, 1, 1]), True) == pytest.approx(0.5)


# gain and ripple on the clock path
def path_wave(ripples_mv=(0.2, 0.4), kick_mv=5.0):
    """Two input duties giving high times of 55 ps and 70 ps, with averages drifting, rippling and kicked at each strobe edge."""
    t = np.arange(0, detector.PATH_START + 2 * detector.PATH_HOLD + STEP, STEP)
    code = np.clip(((t - detector.PATH_START) // detector.PATH_HOLD).astype(int), 0, 1)
    high = np.where(code == 0, 55e-12, 70e-12)
    clk_p = square(t, high)
    clk_n = VDD - clk_p

    strobe_phase = (t - detector.PATH_FIRST_STROBE) % detector.STROBE_PERIOD
    strobe = np.where((t >= detector.PATH_FIRST_STROBE) & (strobe_phase < detector.STROBE_HIGH), VDD, 0.0)
    ripple = np.where(code == 0, ripples_mv[0], ripples_mv[1]) * 1e-3 * np.cos(2 * np.pi * (t - detector.PATH_FIRST_STROBE) / PERIOD)

    # the kickback starts once the strobe has passed the comparator's own buffer
    since_edge = strobe_phase % detector.STROBE_HIGH
    kick = np.where((t >= detector.PATH_FIRST_STROBE) & (since_edge > 5e-12) & (since_edge < 60e-12), kick_mv * 1e-3, 0.0)
    compared = -0.02 * (1 - np.exp(-t / 8e-9)) + ripple + kick
    return {"time": t, "v(vdd)": np.full(t.size, VDD), "v(clk_p)": clk_p, "v(clk_n)": clk_n,
            "v(xdetector.cmp_p)": VDD / 2 + compared / 2, "v(xdetector.cmp_n)": VDD / 2 - compared / 2,
            "v(strobe)": strobe}


def test_gain_of_the_phase_averages():
    figures = detector.path_figures(path_wave())
    assert figures["error_ps"] == pytest.approx([-7.5, 7.5], abs=0.05)
    assert figures["gain_mv_per_ps"] == pytest.approx(2 * VDD / 125 * 1e3, rel=0.01)


@pytest.mark.parametrize("ripples_mv", [(0.2, 0.4), (0.4, 0.2)])
def test_ripple_is_the_worst_code_at_the_strobe_phase_clear_of_kickback(ripples_mv):
    assert detector.path_figures(path_wave(ripples_mv))["ripple_mv"] == pytest.approx(0.4, abs=0.03)


def test_path_without_strobes_fails():
    wave = path_wave()
    wave["v(strobe)"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        detector.path_figures(wave)


def test_clock_source_steps_its_duty_at_a_period_boundary():
    lines = detector.clock_sources([0.43, 0.47])
    times = [float(value) for value in lines[0].split("pwl(")[1].rstrip(")").split()[::2]]
    assert len(times) == 4 * round((detector.PATH_START + 2 * detector.PATH_HOLD) / PERIOD)
    step = round((detector.PATH_START + detector.PATH_HOLD) / PERIOD)
    assert times[4 * step - 2] - times[4 * step - 4] == pytest.approx(0.43 * PERIOD)
    assert times[4 * step + 2] - times[4 * step] == pytest.approx(0.47 * PERIOD)


@pytest.mark.parametrize("duty", [0.1, 0.9])
def test_clock_source_without_a_flat_top_fails(duty):
    with pytest.raises(MeasureError):
        detector.clock_sources([0.5, duty])


def test_lane_loads_come_from_clock_path():
    loads = detector.lane_loads()
    assert "cml_mux slices=10" in loads and "div2" in loads and ".save" not in loads
    assert "duty_det" not in loads


def test_lane_loads_without_their_section_fail(tmp_path):
    bench = tmp_path / "clock_path.sp"
    bench.write_text("* title\nVsupply vdd 0 {vdd}\n.end\n")
    with pytest.raises(MeasureError):
        detector.lane_loads(bench)


# dcc bench inputs
@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_CLK_DUTY": "half"}, {"SIGNOFF_CLK_DUTY": "0.3"}])
def test_input_duty_must_be_given(environment):
    with pytest.raises(MeasureError):
        dcc_bench.input_duty(environment)


def test_input_duty_is_read():
    assert dcc_bench.input_duty({"SIGNOFF_CLK_DUTY": "0.55"}) == 0.55


def test_params_need_every_code():
    figures = dict.fromkeys(dcc_bench.DETECTOR_KEYS, 1.0)
    sweep = {"codes": list(range(127)), "error_ps": [0.0] * 127, "narrowest_phase_ps": 40.0}
    with pytest.raises(MeasureError):
        dcc_bench.params_for("tt", 0.45, sweep, figures)
    sweep = {"codes": list(range(128)), "error_ps": [0.25 * code - 16 for code in range(128)], "narrowest_phase_ps": 40.0}
    params = dcc_bench.params_for("tt", 0.45, sweep, figures)
    assert params["duty"]["error_ps"][64] == 0.0 and set(params["duty"]["detector"]) == set(dcc_bench.DETECTOR_KEYS)


def test_step_deck_writes_the_source_levels_that_the_time_constant_reads():
    written = detector.step_deck("header.sp", "cells.sp").split("wrdata step.txt", 1)[1].splitlines()[0].split()
    assert set(detector.STEP_VECTORS) == set(written) and "v(clk_p_src)" in written


@pytest.mark.parametrize("duties, hold, step", [([0.43, 0.47], detector.PATH_HOLD, detector.PATH_STEP),
                                                ([0.45], detector.FOUND_PERIODS * PERIOD, detector.FOUND_STEP)])
def test_path_deck_ends_after_its_last_duty_at_its_own_step_limit(duties, hold, step):
    deck = detector.path_deck("header.sp", "cells.sp", duties, 91, hold, step)
    words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    assert float(words[2]) == pytest.approx(detector.PATH_START + len(duties) * hold)
    assert words[4] == step
