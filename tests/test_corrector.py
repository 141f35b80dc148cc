import numpy as np
import pytest

from gialt import corrector
from gialt.measure import MeasureError

PERIOD = corrector.PERIOD
START = corrector.START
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
        corrector.chunks(codes, 2)


def test_chunks_keep_the_code_order():
    assert corrector.chunks(range(5), 2) == [[0, 1, 2], [3, 4]]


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
    t = np.arange(0, START + len(blocks) * periods * PERIOD + PERIOD, STEP)
    divider = np.zeros(t.size)
    probe = np.ones(t.size)
    for index, (kind, width, _) in enumerate(blocks):
        block = START + index * periods * PERIOD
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
    block = START + 4 * periods * PERIOD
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
    keep = data["time"] < START + 2 * periods * PERIOD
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
