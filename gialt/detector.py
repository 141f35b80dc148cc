"""Duty detector: gain, offset, time constant, latency and ripple at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

from gialt import corrector, measure, spice
from gialt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = corrector.PERIOD
STROBE_PERIOD = 4 * PERIOD
STROBE_HIGH = STROBE_PERIOD / 2
EDGE = 20e-12
FIRST_STROBE = 0.5e-9

# comparator decks: alternating inputs for the latency and a coarse ramp up and down, then a fine ramp
# up and down across each coarse change for the trip point
TOGGLES = 4
TOGGLE_MV = 1.0
RAMP_STROBES = 9
RAMP_SPAN_MV = 4.0
FINE_STROBES = 7
# a 10 ps step limit lost the fine ramp's change, and 4 ps moved the latency by 0.03 ps
COMPARATOR_STEP = "2p"
INPUT_RESISTANCE = 100
INPUT_CAPACITANCE = 0.5e-12

# step deck: a dc step of the phases' levels through the clock buffer's output resistance, long
# enough for twice the slow corner's time constant
STEP_AT = 1e-9
STEP_MV = 40.0
STEP_STOP = 22e-9
# a 20 ps step limit stopped the run with a time step too small at the first strobe
STEP_LIMIT = "10p"
SOURCE_RESISTANCE = 100
STEP_VECTORS = ("v(vdd)", "v(clk_p_src)", "v(clk_n_src)", "v(xdetector.cmp_p)", "v(xdetector.cmp_n)", "v(strobe)",
                "v(det_out)")
# one decision before the step, two straight and two swapped once it is more than three quarters done
CHOP_STROBES = (0.3e-9, 19.0e-9, 19.5e-9, 20.5e-9, 21.0e-9)
CHOP_AT = 20.0e-9
CHOP_EXPECTED = (0, 1, 1, 0, 0)

# path deck: two input duties in one run of the loaded clock path, the averages preset at vdd/2
GAIN_DUTY_STEP = 0.04
PATH_START = 1.0e-9
PATH_SETTLE_PERIODS = 2
PATH_MEASURE_PERIODS = 4
PATH_HOLD = (PATH_SETTLE_PERIODS + PATH_MEASURE_PERIODS) * PERIOD
# against 1 ps, 1.5 ps moved the gain by 0.04% at tt and 0.06% at ff, but a found code's duty error
# by 0.045 ps at ff, so the found code keeps 1 ps
PATH_STEP = "1.5p"
FOUND_STEP = "1p"
FOUND_PERIODS = 4
# each duty's measured periods hold a strobe's rise
PATH_FIRST_STROBE = FIRST_STROBE + 1.5 * PERIOD
KICKBACK = 100e-12
SUPPLY_RAMP = 100e-12
AVERAGES = ("mid_p", "mid_n", "avg_p", "avg_n")


def run_wave(folder, name, text, vectors):
    folder = Path(folder).resolve()
    spice.run(folder, name, text, [f"{name}.txt"])
    return measure.read_wrdata(folder / f"{name}.txt", vectors)


def supply(wave, after=0.0):
    vdd = wave["v(vdd)"][wave["time"] >= after]
    if vdd.size < 2 or np.ptp(vdd) > 1e-3 or not vdd[0] > 0:
        raise MeasureError("supply is not a steady positive level")
    return float(vdd[0])


def _pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def _strobe_source(first=FIRST_STROBE):
    high = STROBE_HIGH - EDGE
    return [f"vstrobe strobe_src 0 pulse(0 {{vdd}} {first:.6e} {EDGE:.4e} {EDGE:.4e} {high:.6e} {STROBE_PERIOD:.6e})",
            f"rstrobe strobe_src strobe {SOURCE_RESISTANCE}"]


def comparator_schedule(toggles=TOGGLES, toggle_mv=TOGGLE_MV, strobes=RAMP_STROBES, span_mv=RAMP_SPAN_MV):
    """Differential input (mV) held through each strobe: alternating, then ramping up, then down."""
    ramp = np.linspace(-span_mv, span_mv, strobes)
    alternating = toggle_mv * (-1.0) ** np.arange(toggles)
    return np.concatenate((alternating, ramp, ramp[::-1]))


def comparator_deck(header, netlist, schedule, output="comparator.txt"):
    # each level changes after the strobe falls and is settled well before the next rise
    points_p, points_n = [(0.0, f"{{vdd/2+{schedule[0] / 2e3:.6e}}}")], [(0.0, f"{{vdd/2-{schedule[0] / 2e3:.6e}}}")]
    for k in range(1, len(schedule)):
        change = FIRST_STROBE + (k - 1) * STROBE_PERIOD + STROBE_HIGH + 2 * EDGE
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append((change, points[-1][1]))
            points.append((change + EDGE, f"{{vdd/2+{sign * schedule[k] / 2e3:.6e}}}"))
    stop = FIRST_STROBE + len(schedule) * STROBE_PERIOD
    lines = [
        "* duty detector comparator alone, trip point and latency",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply vdd 0 {vdd}",
        *_strobe_source(),
        f"vin_p in_p_src 0 pwl({_pwl(points_p)})",
        f"vin_n in_n_src 0 pwl({_pwl(points_n)})",
        f"rin_p in_p_src in_p {INPUT_RESISTANCE}",
        f"rin_n in_n_src in_n {INPUT_RESISTANCE}",
        f"cin_p in_p 0 {INPUT_CAPACITANCE:.4e}",
        f"cin_n in_n 0 {INPUT_CAPACITANCE:.4e}",
        "",
        "xcomparator in_p in_n strobe det_out vdd 0 duty_det_cmp",
        "cdet_out det_out 0 1f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(strobe) v(det_out) v(in_p) v(in_n)",
        f"tran 1p {stop:.6e} 0 {COMPARATOR_STEP}",
        f"wrdata {output} v(vdd) v(strobe) v(det_out) v(in_p) v(in_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions(wave, count):
    """Input (mV) at each strobe's rise, det_out just before the next rise, and the strobe-to-output delay (s)."""
    t = wave["time"]
    vdd = supply(wave)
    rises = measure.crossings(t, wave["v(strobe)"], vdd / 2, "rise")
    if rises.size < count:
        raise MeasureError(f"{rises.size} strobes for {count} decisions")
    rises = rises[:count]
    if np.any(np.abs(np.diff(rises) - STROBE_PERIOD) > EDGE):
        raise MeasureError("strobe period is not steady")
    ends = rises + STROBE_PERIOD - 2 * EDGE
    if ends[-1] > t[-1]:
        raise MeasureError("run ends before the last decision is held")

    inputs = np.interp(rises, t, wave["v(in_p)"] - wave["v(in_n)"]) * 1e3
    held = np.interp(ends, t, wave["v(det_out)"])
    if np.any(np.abs(held - vdd / 2) < 0.4 * vdd):
        raise MeasureError("det_out is not at a logic level when the next strobe comes")
    outputs = (held > vdd / 2).astype(int)

    # delay only where the output changes; a held output has none
    changes = measure.crossings(t, wave["v(det_out)"], vdd / 2, "both") if np.any(np.diff(outputs)) else np.array([])
    delays = np.full(count, np.nan)
    for k in range(count):
        after = changes[(changes > rises[k]) & (changes < rises[k] + STROBE_PERIOD)]
        if after.size:
            delays[k] = after[0] - rises[k]
    return inputs, outputs, delays


def trip_point(inputs, outputs, rising):
    """Input (mV) midway between the last decision of one kind and the first of the other along a ramp."""
    flips = np.flatnonzero(np.diff(outputs))
    if flips.size != 1:
        raise MeasureError(f"{flips.size} changes of det_out along a ramp; the trip point must lie inside it once")
    k = flips[0]
    if outputs[k + 1] != int(rising):
        raise MeasureError("det_out changes the wrong way along a ramp: its sense is inverted")
    return float((inputs[k] + inputs[k + 1]) / 2)


def comparator_figures(inputs, outputs, delays, toggles=TOGGLES, strobes=RAMP_STROBES):
    """Offset (mV) and latency (ns) from the decisions of the coarse comparator deck."""
    if len(inputs) != toggles + 2 * strobes:
        raise MeasureError(f"{len(inputs)} decisions for a schedule of {toggles + 2 * strobes}")
    expected = (inputs[:toggles] > 0).astype(int)
    if np.any(outputs[:toggles] != expected):
        raise MeasureError(f"det_out {outputs[:toggles].tolist()} does not follow the alternating input")
    late = delays[1:toggles]
    if np.any(np.isnan(late)):
        raise MeasureError("det_out did not change after an alternating input")
    return {"latency_ns": float(np.max(late)) * 1e9, **ramp_trips(inputs[toggles:], outputs[toggles:], strobes)}


def ramp_trips(inputs, outputs, strobes):
    """Offset (mV) and trip points from a ramp of strobes decisions up, then strobes down."""
    if len(inputs) != 2 * strobes or len(outputs) != 2 * strobes:
        raise MeasureError(f"{len(inputs)} decisions for two ramps of {strobes}")
    trip_up = trip_point(inputs[:strobes], outputs[:strobes], True)
    trip_down = trip_point(inputs[strobes:], outputs[strobes:], False)

    # det_out = 1 when input + offset > 0, so the offset is minus the trip point
    return {"offset_mv": round(-(trip_up + trip_down) / 2, 6) + 0.0, "trip_up_mv": trip_up, "trip_down_mv": trip_down}


def fine_schedule(schedule, outputs, toggles=TOGGLES, strobes=FINE_STROBES):
    """Input (mV) for a fine ramp across the coarse ramp's change up, then across its change down.

    Each fine ramp starts and ends one fine step beyond the two coarse inputs about the change, on a
    grid that holds them, so a decision that the fine deck judges otherwise at either end still shows.
    """
    schedule, outputs = np.asarray(schedule, dtype=float), np.asarray(outputs)
    half = (schedule.size - toggles) // 2
    if schedule.size != toggles + 2 * half or outputs.shape != schedule.shape:
        raise MeasureError(f"{outputs.size} decisions for a schedule of {schedule.size}")
    ramps = []
    for part in (slice(toggles, toggles + half), slice(toggles + half, None)):
        flips = np.flatnonzero(np.diff(outputs[part]))
        if flips.size != 1:
            raise MeasureError(f"{flips.size} changes of det_out along a coarse ramp")
        before, after = schedule[part][flips[0]], schedule[part][flips[0] + 1]
        step = (after - before) / (strobes - 3)
        ramps.append(before + step * np.arange(-1, strobes - 1))
    return np.concatenate(ramps)


def comparator_offset(header, netlist, folder):
    """Latency and offset of the comparator alone, from a coarse deck and a fine one across its changes."""
    names = ["v(vdd)", "v(strobe)", "v(det_out)", "v(in_p)", "v(in_n)"]
    schedule = comparator_schedule()
    wave = run_wave(folder, "comparator", comparator_deck(header, netlist, schedule), names)
    inputs, outputs, delays = decisions(wave, len(schedule))
    coarse = comparator_figures(inputs, outputs, delays)

    schedule = fine_schedule(schedule, outputs)
    wave = run_wave(folder, "fine", comparator_deck(header, netlist, schedule, "fine.txt"), names)
    inputs, outputs, _ = decisions(wave, len(schedule))
    return {"latency_ns": coarse["latency_ns"], **ramp_trips(inputs, outputs, FINE_STROBES)}


def step_deck(header, netlist):
    half = STEP_MV / 2e3
    p = f"pwl(0 {{vdd/2-{half}}} {STEP_AT:.4e} {{vdd/2-{half}}} {STEP_AT + EDGE:.4e} {{vdd/2+{half}}})"
    n = f"pwl(0 {{vdd/2+{half}}} {STEP_AT:.4e} {{vdd/2+{half}}} {STEP_AT + EDGE:.4e} {{vdd/2-{half}}})"
    vectors = " ".join(STEP_VECTORS)
    strobes = []
    for rise in CHOP_STROBES:
        strobes += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + STROBE_HIGH, "{vdd}"), (rise + STROBE_HIGH + EDGE, 0)]
    chop = [(0, 0), (CHOP_AT, 0), (CHOP_AT + EDGE, "{vdd}")]
    lines = [
        "* duty detector, step of the phases' mean levels, then decisions straight and swapped",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply vdd 0 {vdd}",
        f"vclk_p clk_p_src 0 {p}",
        f"vclk_n clk_n_src 0 {n}",
        f"rclk_p clk_p_src clk_p {SOURCE_RESISTANCE}",
        f"rclk_n clk_n_src clk_n {SOURCE_RESISTANCE}",
        "",
        f"vstrobe strobe_src 0 pwl({_pwl(strobes)})",
        f"rstrobe strobe_src strobe {SOURCE_RESISTANCE}",
        f"vchop chop_src 0 pwl({_pwl(chop)})",
        f"rchop chop_src chop {SOURCE_RESISTANCE}",
        "xdetector clk_p clk_n chop strobe det_out vdd 0 duty_det",
        "cdet_out det_out 0 1f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1p {STEP_STOP:.6e} 0 {STEP_LIMIT}",
        f"wrdata step.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_tau(t, inputs, outputs, at=STEP_AT):
    """Time (s) from a step of the input's mean to 1 - 1/e of the output's way to the input's new level."""
    t = np.asarray(t, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if t.shape != inputs.shape or t.shape != outputs.shape:
        raise MeasureError("time, input and output must have equal lengths")
    before = t <= at
    if np.count_nonzero(before) < 2 or t[-1] <= at:
        raise MeasureError("the step lies outside the run")
    start, target = outputs[before][-1], inputs[-1]
    change = target - start
    if abs(change) < 1e-3:
        raise MeasureError("the input does not step")

    # the average must settle on the input itself, or the filter has a dc loss
    if abs(outputs[before][-1] - inputs[before][-1]) > 0.01 * abs(change):
        raise MeasureError("the output before the step is not at the input's level")
    progress = (outputs - start) / change
    reached = measure.crossings(t, progress, 1 - np.exp(-1), "rise")
    return float(reached[0] - at)


def chop_check(wave):
    """Raise unless det_out follows the sign of the step straight and the opposite sign swapped."""
    t = wave["time"]
    vdd = supply(wave)
    rises = measure.crossings(t, wave["v(strobe)"], vdd / 2, "rise")
    if rises.size != len(CHOP_STROBES):
        raise MeasureError(f"{rises.size} strobes in the step deck, not {len(CHOP_STROBES)}")
    held = np.interp(rises + STROBE_HIGH, t, wave["v(det_out)"])
    if np.any(np.abs(held - vdd / 2) < 0.4 * vdd):
        raise MeasureError("det_out is not at a logic level after a strobe")
    outputs = tuple(int(level > vdd / 2) for level in held)
    if outputs != CHOP_EXPECTED:
        raise MeasureError(f"det_out gave {outputs} straight and swapped on a 40 mV step, not {CHOP_EXPECTED}")


def code_sources(code):
    """Static code bits through 100 ohm."""
    lines = []
    for bit in range(corrector.BITS):
        lines.append(f"vcode{bit} code{bit}_src 0 {{{code >> bit & 1}*vdd}}")
        lines.append(f"rcode{bit} code{bit}_src c{bit} 100")
    return lines


def lane_loads(path=ROOT / "benches/clock_path.sp"):
    """The final muxes, tap latches, reset synchroniser and divider on clk_p and clk_n, as clock_path loads them."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith("* final muxes")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".save")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise MeasureError(f"{path}: no single load section from '* final muxes' to .save")

    # the deck places its own strobed detector in place of the idle one there
    kept = [line for line in lines[starts[0]:ends[-1]]
            if not (line.split() and line.split()[-1].lower() == "duty_det") and "detector, idle" not in line.lower()]
    return "\n".join(kept).strip() + "\n"


def clock_sources(duties, start=PATH_START, hold=PATH_HOLD):
    """Bench clock through 50 ohm a side, duty k from start + k hold on and the first from time zero."""
    edge = corrector.EDGE
    first, length = round(start / PERIOD), round(hold / PERIOD)
    low, high = f"{{vdd/2-{corrector.SWING}}}", f"{{vdd/2+{corrector.SWING}}}"
    points_p, points_n = [], []
    for k in range(first + len(duties) * length):
        begin = k * PERIOD
        duty = duties[min(max((k - first) // length, 0), len(duties) - 1)]
        if not edge < duty * PERIOD < PERIOD - edge:
            raise MeasureError(f"input duty {duty!r} leaves no flat top")
        for time, level in ((begin, 0), (begin + edge, 1), (begin + duty * PERIOD, 1), (begin + duty * PERIOD + edge, 0)):
            points_p.append((time, high if level else low))
            points_n.append((time, low if level else high))
    return [f"vsourcep sourcep 0 pwl({_pwl(points_p)})",
            f"vsourcen sourcen 0 pwl({_pwl(points_n)})",
            "rsourcep sourcep ck8_p 50",
            "rsourcen sourcen ck8_n 50"]


def path_deck(header, netlist, duties, code, hold=PATH_HOLD, step=PATH_STEP):
    stop = PATH_START + len(duties) * hold
    lines = [
        "* clock path with its lane loads and the duty detector strobed",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlists/clock.sp'}",
        "",
        "* the supply ramps up from zero, because the latches' operating point has no unique solution",
        f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})",
        *clock_sources(list(duties), hold=hold),
        *code_sources(code),
        "xclock ck8_p ck8_n c0 c1 c2 c3 c4 c5 c6 clk_p clk_n vdd 0 clock",
        "",
        lane_loads(),
        "* detector straight, strobed at 2 GHz, its averages preset at vdd/2",
        *_strobe_source(first=PATH_FIRST_STROBE),
        "xdetector clk_p clk_n 0 strobe det_out vdd_load 0 duty_det",
        "cdet_out det_out 0 1f",
        *(f".ic v(xdetector.{node})={{vdd/2}}" for node in AVERAGES),
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(clk_p) v(clk_n) v(xdetector.cmp_p) v(xdetector.cmp_n) v(strobe)",
        f"tran 0.25p {stop:.6e} 0 {step} uic",
        "wrdata path.txt v(vdd) v(clk_p) v(clk_n) v(xdetector.cmp_p) v(xdetector.cmp_n) v(strobe)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def high_error(t, v, threshold, begin, end):
    """Mean high time less half the period (s) over the whole high phases from begin to end."""
    rises = measure.crossings(t, v, threshold, "rise")
    falls = measure.crossings(t, v, threshold, "fall")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising edges from {begin:.6g} s to {end:.6g} s")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(falls >= rises[1:]):
        raise MeasureError(f"edges from {begin:.6g} s to {end:.6g} s do not alternate")
    if np.any(np.abs(np.diff(rises) - PERIOD) > PERIOD / 4):
        raise MeasureError(f"a period from {begin:.6g} s to {end:.6g} s is not {PERIOD * 1e12:.0f} ps")
    return float(np.mean(falls - rises[:-1]) - PERIOD / 2)


def _whole_periods(t, v, threshold, begin, end):
    rises = measure.crossings(t, v, threshold, "rise")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 3:
        raise MeasureError(f"fewer than two whole periods from {begin:.6g} s to {end:.6g} s")
    return rises[0], rises[-1]


def _mean(t, v, begin, end):
    inside = (t > begin) & (t < end)
    instants = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(instants, t, v)
    return float(np.sum(np.diff(instants) * (values[1:] + values[:-1]) / 2) / (end - begin))


def _since(t, events):
    """Time since the latest event at or before each instant, infinite before the first."""
    index = np.searchsorted(events, t, side="right") - 1
    return np.where(index >= 0, t - events[np.maximum(index, 0)], np.inf)


def _drift(t, v):
    """Quadratic part of a least-squares fit of v to a quadratic and the clock's first two harmonics."""
    omega = 2 * np.pi / PERIOD
    basis = np.column_stack([t ** 0, t, t ** 2] + [f(k * omega * t) for k in (1, 2) for f in (np.cos, np.sin)])
    scale = np.max(np.abs(basis), axis=0)
    weights = np.linalg.lstsq(basis / scale, v, rcond=None)[0] / scale
    return lambda x: weights[0] + weights[1] * x + weights[2] * x ** 2


def path_figures(wave, segments=2, start=PATH_START):
    """Gain (mV/ps) of the averages' settled difference against the duty error, and the worst ripple (mV)."""
    t = wave["time"]
    vdd = supply(wave, start)
    period = PATH_HOLD
    if start + segments * period > t[-1] + 1e-15:
        raise MeasureError("run ends before the last code")
    compared = wave["v(xdetector.cmp_p)"] - wave["v(xdetector.cmp_n)"]
    rises = measure.crossings(t, wave["v(strobe)"], vdd / 2, "rise")
    edges = measure.crossings(t, wave["v(strobe)"], vdd / 2, "both")

    differences, errors, ripples = [], [], []
    for k in range(segments):
        begin = start + k * period + PATH_SETTLE_PERIODS * PERIOD
        end = start + (k + 1) * period
        errors.append(high_error(t, wave["v(clk_p)"], vdd / 2, begin, end) * 1e12)
        first, last = _whole_periods(t, wave["v(clk_p)"], vdd / 2, begin, end)

        # the averages settle on the mean of each phase, since nothing draws dc current from them
        differences.append((_mean(t, wave["v(clk_p)"], first, last) - _mean(t, wave["v(clk_n)"], first, last)) * 1e3)

        # ripple at the strobe's rise about the averages' slow drift, fitted together with the clock's
        # first two harmonics on samples clear of the kickback that follows each strobe edge
        region = (t >= begin) & (t <= end)
        quiet = region & (_since(t, edges) > KICKBACK)
        if not np.any(quiet) or np.ptp(t[quiet]) < 2 * PERIOD:
            raise MeasureError(f"less than two clock periods clear of kickback from {begin:.6g} s to {end:.6g} s")
        drift = _drift(t[quiet] - begin, compared[quiet])
        sampled = rises[(rises >= begin) & (rises <= end)]
        if sampled.size == 0:
            raise MeasureError(f"no strobe from {begin:.6g} s to {end:.6g} s")
        ripples.append(float(np.max(np.abs(np.interp(sampled, t, compared) - drift(sampled - begin)))) * 1e3)

    spread = errors[-1] - errors[0]
    if abs(spread) < 2.0:
        raise MeasureError(f"the input duty steps move clk_p's duty by only {spread:.3g} ps")
    return {"gain_mv_per_ps": (differences[-1] - differences[0]) / spread, "ripple_mv": max(ripples),
            "error_ps": errors, "difference_mv": differences}


def duty_error(header, netlist, folder, duty, code):
    """Duty error (s) of clk_p at the final muxes at one code, the detector strobed on the clock path.

    The high phases are read from PATH_START for FOUND_PERIODS periods, the first duty of a path deck
    having run from time zero.
    """
    names = ["v(vdd)", "v(clk_p)", "v(clk_n)", "v(xdetector.cmp_p)", "v(xdetector.cmp_n)", "v(strobe)"]
    hold = FOUND_PERIODS * PERIOD
    wave = run_wave(folder, "path", path_deck(header, netlist, [duty], code, hold, FOUND_STEP), names)
    return high_error(wave["time"], wave["v(clk_p)"], supply(wave, PATH_START) / 2, PATH_START, PATH_START + hold)


def characterise(header, netlist, folder, duty, code=64):
    """Detector figures at the corner of header, fed by the loaded clock path at the given input duty and code."""
    folder = Path(folder)
    comparator = comparator_offset(header, netlist, folder / "comparator")

    wave = run_wave(folder / "step", "step", step_deck(header, netlist), list(STEP_VECTORS))
    chop_check(wave)

    # the sources' level is the one that the averages settle on, since no dc current leaves them
    tau = step_tau(wave["time"], wave["v(clk_p_src)"] - wave["v(clk_n_src)"],
                   wave["v(xdetector.cmp_p)"] - wave["v(xdetector.cmp_n)"])

    duties = [duty - GAIN_DUTY_STEP / 2, duty + GAIN_DUTY_STEP / 2]
    wave = run_wave(folder / "path", "path", path_deck(header, netlist, duties, code),
                    ["v(vdd)", "v(clk_p)", "v(clk_n)", "v(xdetector.cmp_p)", "v(xdetector.cmp_n)", "v(strobe)"])
    path = path_figures(wave)

    return {"gain_mv_per_ps": path["gain_mv_per_ps"], "offset_mv": comparator["offset_mv"],
            "tau_ns": tau * 1e9, "latency_ns": comparator["latency_ns"], "ripple_mv": path["ripple_mv"]}


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if not arguments and "SIGNOFF_CLK_DUTY" not in os.environ:
        raise MeasureError("give the input duty as an argument or in SIGNOFF_CLK_DUTY")
    duty = float(arguments[0] if arguments else os.environ["SIGNOFF_CLK_DUTY"])
    figures = characterise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, duty)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError, OSError) as failure:
        print(f"detector characterisation failed: {failure}", file=sys.stderr)
        sys.exit(1)
