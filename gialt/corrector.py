"""Duty-cycle corrector: duty error at the final muxes for every code, from the loaded clock path."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from gialt import measure, spice
from gialt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 125e-12
EDGE = 20e-12
CODE_EDGE = 10e-12
SWING = 0.2
BITS = 7
RAMP = 100e-12

# codes start four periods after power-up. the count must be even, so that the first divider meets
# each code at the phase that it had with a 1 ns start (three periods moved alternate coarse codes by
# 0.02 ps at tt). the width deck keeps 1 ns for its warm-up periods.
START = 0.5e-9
LIMIT_START = 1.0e-9

# each code is held 2.5 periods and judged over the last whole period, which ends as the next code
# arrives; a code change reaches clk_p only some 50 ps later
SETTLE_PERIODS = 1.5
MEASURE_PERIODS = 1
CODE_PERIODS = 2.5

# an aligned pass starts each code at the phase of the first divider (two periods) that the code
# has in a sweep of every code, because without it a fine pass read codes up to 0.013 ps off, in
# a pattern of four codes
DIVIDER_PERIODS = 2

# short training curve: every 8th code and 127, then every code within REST_MARGIN of each turn of
# the loop's decision, which holds the dither and the search's last two trials even where the
# coarse curve misplaces the turn by a code
COARSE_STEP = 8
REST_MARGIN = 2

# an interpolated code that the loop compares must lie this far from the turn, about twice the
# largest difference seen between a short curve and a sweep of every code (0.13 ps)
GUARD_PS = 0.25

# phase sweep: one period a code, but the first and last END_CODES codes a code period each as in a
# sweep of every code, because the narrowest phases lie there (at ss with a 35% input a transient
# after the first code step, which codes of one period missed by 0.055 ps)
PHASE_PERIODS = 1
END_CODES = 4
LOADED_CODES = 4
LONG_PHASE = 0.9

# a 2 ps step limit moved single code steps by up to 0.05 ps at ff, and KLU took a fifth less CPU
# than Sparse on the phase sweep at tt and 5% less on the coarse pass, with figures within 3e-5 ps
STEP = "1.5p"
DUTIES = (0.35, 0.45, 0.55, 0.65)
LIMIT_WIDTHS = tuple(width * 1e-12 for width in (40, 34, 30, 28, 26, 24, 22, 20, 18, 16, 14, 12))
LIMIT_PERIODS = 6
LIMIT_RESET = 2
LIMIT_EDGE = 10e-12
LIMIT_WARMUP = 6

LOADS = """\
* final muxes on a supply of their own, d0 high and d1 low so that they switch on every edge, and
* their tail bias from a 40 uA reference diode as in tail_dac
vload vdd_load 0 pwl(0 0 RAMP {vdd})
xpre_mux vdd_load 0 0 vdd_load clk_p clk_n pre_p pre_n mux_bias vdd_load 0 cml_mux slices=4
xmain_mux vdd_load 0 0 vdd_load clk_p clk_n main_p main_n mux_bias vdd_load 0 cml_mux slices=10
xpost_mux vdd_load 0 0 vdd_load clk_p clk_n post_p post_n mux_bias vdd_load 0 cml_mux slices=4
imux_ref vdd_load mux_iref 40u
nmux_ref mux_iref mux_iref 0 0 nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-6 pdej=3.328e-6
xmux_bias mux_iref mux_bias mux_low vdd_load 0 cml_bias

* tap latches with static data
xpre_d0 vdd_load clk_n pre_d0b pre_d0 vdd_load 0 tap_latch
xpre_d1 0 clk_p pre_d1b pre_d1 vdd_load 0 tap_latch
xmain_d0 vdd_load clk_n main_d0b main_d0 vdd_load 0 tap_latch
xmain_d1 0 clk_p main_d1b main_d1 vdd_load 0 tap_latch
xpost_d0 vdd_load clk_n post_d0b post_d0 vdd_load 0 tap_latch
xpost_d1 0 clk_p post_d1b post_d1 vdd_load 0 tap_latch

* reset synchroniser and first divider, out of reset
xrst_sync vdd_load clk_p div_rst_n vdd_load 0 rst_sync
xdiv_4g clk_p clk_n div_rst_n clk4g_i clk4g_ib clk4g_q vdd_load 0 div2

cw_clk_p clk_p 0 {0.15f*cap_scale}
cw_clk_n clk_n 0 {0.15f*cap_scale}
"""

DETECTOR = """\
* duty detector, idle
xdetector clk_p clk_n 0 0 det_out vdd_load 0 duty_det
"""

# the phase sweep reads ck_dcc, which the loads behind ck_buf moved by less than 0.01 ps, so it keeps
# ck_buf and the wire loads of clk_p and clk_n alone
BARE_LOADS = """\
cw_clk_p clk_p 0 {0.15f*cap_scale}
cw_clk_n clk_n 0 {0.15f*cap_scale}
"""


def code_period():
    return CODE_PERIODS * PERIOD


def checked_codes(codes):
    codes = list(codes)
    if not codes or any(not (isinstance(code, (int, np.integer)) and 0 <= code < 2 ** BITS) for code in codes):
        raise MeasureError(f"codes must be a non-empty list of integers 0 to {2 ** BITS - 1}")
    return [int(code) for code in codes]


def uniform_starts(count, hold=None):
    hold = code_period() if hold is None else hold
    return [k * hold for k in range(count)]


def code_starts(codes):
    """Start of each code (s after START), a code period after the last or later, at a sweep's divider phase."""
    phases = [code * CODE_PERIODS % DIVIDER_PERIODS for code in codes]
    starts = [phases[0]]
    for previous, phase in zip(phases, phases[1:]):
        starts.append(starts[-1] + CODE_PERIODS + (phase - previous - CODE_PERIODS) % DIVIDER_PERIODS)
    return [start * PERIOD for start in starts]


def code_sources(codes, starts=None):
    """PWL sources through 100 ohm that change to each code at START plus its start, one code period apart by default."""
    starts = uniform_starts(len(codes)) if starts is None else starts
    lines = []
    for bit in range(BITS):
        levels = [code >> bit & 1 for code in codes]
        points = [(0.0, levels[0])]
        for k in range(1, len(codes)):
            if levels[k] != levels[k - 1]:
                change = START + starts[k]
                points += [(change - CODE_EDGE / 2, levels[k - 1]), (change + CODE_EDGE / 2, levels[k])]
        pwl = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vcode{bit} code{bit}_src 0 pwl({pwl})")
        lines.append(f"rcode{bit} code{bit}_src c{bit} 100")
    return lines


def has_detector(netlist_text):
    return re.search(r"(?im)^\s*\.subckt\s+duty_det\b", netlist_text) is not None


def detector_presets(netlist_text):
    """.ic lines that start the detector's averaging capacitors at vdd/2 in place of a settling of many ns."""
    found = re.search(r"(?ims)^\s*\.subckt\s+duty_det\s+(.*?)$(.*?)^\s*\.ends", netlist_text)
    if not found:
        raise MeasureError("the netlist holds no duty_det subcircuit")
    ports = set(found[1].lower().split())
    nodes = []
    for line in found[2].splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and not words[0].lower().startswith("cw_"):
            nodes += [node for node in words[1:3] if node.lower() not in ports | {"0", "gnd"}]
    return [f".ic v(xdetector.{node})={{vdd/2}}" for node in dict.fromkeys(nodes)]


def deck(header, netlist, duty, codes, presets, starts=None, end=None, loads=True):
    starts = uniform_starts(len(codes)) if starts is None else starts
    if not loads and presets is not None:
        raise MeasureError("a deck without the lane loads holds no detector")
    end = START + starts[-1] + code_period() if end is None else end
    high = duty * PERIOD - EDGE
    if not 0 < high < PERIOD - 2 * EDGE:
        raise MeasureError(f"input duty {duty!r} leaves no flat top with {EDGE * 1e12:.0f} ps edges")
    stop = end + 10e-12
    low_level, high_level = f"{{vdd/2-{SWING}}}", f"{{vdd/2+{SWING}}}"
    lines = [
        "* clock path with its lane loads, corrector codes stepped",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlists/clock.sp'}",
        "",
        "* supplies ramp up from zero, because the latches' operating point has no unique solution",
        f"vsupply vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        "",
        "* bench clock, 0.8 Vppd about vdd/2 through 50 ohm a side",
        f"vsourcep sourcep 0 pulse({low_level} {high_level} 0 {EDGE:.4e} {EDGE:.4e} {high:.6e} {PERIOD:.6e})",
        f"vsourcen sourcen 0 pulse({high_level} {low_level} 0 {EDGE:.4e} {EDGE:.4e} {high:.6e} {PERIOD:.6e})",
        "rsourcep sourcep ck8_p 50",
        "rsourcen sourcen ck8_n 50",
        "",
        *code_sources(codes, starts),
        "",
        "xclock ck8_p ck8_n c0 c1 c2 c3 c4 c5 c6 clk_p clk_n vdd 0 clock",
        "",
        LOADS.replace("RAMP", f"{RAMP:.4e}") if loads else BARE_LOADS,
        DETECTOR + "\n".join(presets) + "\n" if presets is not None else "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(clk_p) v(xclock.ck_dcc)",
        f"tran 0.25p {stop:.6e} 0 {STEP} uic",
        "wrdata clock.txt v(vdd) v(clk_p) v(xclock.ck_dcc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def high_time(t, v, threshold, begin, end):
    """Time (s) that v spends above threshold from begin to end, edges interpolated."""
    measure._cover(t, begin, end)
    edges = measure.crossings(t, v, threshold, "both")
    edges = edges[(edges > begin) & (edges < end)]
    marks = np.concatenate(([begin], edges, [end]))
    middles = (marks[:-1] + marks[1:]) / 2
    high = np.interp(middles, t, v) > threshold
    return float(np.sum(np.diff(marks)[high]))


def high_error(t, v, threshold, begin, periods, period=PERIOD):
    """Mean high time less half the period over whole periods from begin; the phase of begin does not matter."""
    if not (isinstance(periods, (int, np.integer)) and periods >= 1):
        raise MeasureError(f"periods must be a positive integer, not {periods!r}")
    return high_time(t, v, threshold, begin, begin + periods * period) / periods - period / 2


def analyse(wave, codes, start=START, allow_swallow=False, starts=None):
    """Duty error of clk_p for every code and the narrowest phase of ck_dcc, from one run's waveforms."""
    starts = uniform_starts(len(codes)) if starts is None else starts
    t = wave["time"]
    vdd = wave["v(vdd)"]
    settled = vdd[t >= start]
    if settled.size < 2 or np.ptp(settled) > 1e-3 or not settled[0] > 0:
        raise MeasureError("supply is not a steady positive level after the start")
    threshold = settled[0] / 2
    end = start + starts[-1] + code_period()
    if end > t[-1] + 1e-15:
        raise MeasureError(f"run ends at {t[-1]:.6g} s, before the last code ends at {end:.6g} s")

    errors = [high_error(t, wave["v(clk_p)"], threshold, start + starts[k] + SETTLE_PERIODS * PERIOD,
                         MEASURE_PERIODS) for k in range(len(codes))]
    holds = [(start + begin, start + finish) for begin, finish in zip(starts, starts[1:] + [end - start])]

    # every code must hold one rise and one fall a period at both nodes; a swallowed pulse leaves a long phase
    swallowed = set()
    narrowest = np.inf
    for name in ("v(xclock.ck_dcc)", "v(clk_p)"):
        edges = measure.crossings(t, wave[name], threshold, "both") if np.ptp(wave[name][t >= start]) > threshold \
            else np.array([])
        edges = edges[(edges >= start) & (edges <= end)]
        marks = np.concatenate(([start], edges, [end]))
        for code, (begin, finish) in zip(codes, holds):
            inside = marks[(marks >= begin) & (marks <= finish)]
            spans = np.diff(np.concatenate(([begin], inside, [finish])))
            if spans.max() > 0.9 * PERIOD:
                swallowed.add(int(code))
        if name == "v(xclock.ck_dcc)" and edges.size > 1:
            narrowest = float(np.diff(edges).min())
    if swallowed and not allow_swallow:
        raise MeasureError(f"pulses are swallowed at codes {sorted(swallowed)}")
    return {"error_ps": [error * 1e12 for error in errors],
            "narrowest_phase_ps": 0.0 if swallowed else narrowest * 1e12,
            "swallowed_codes": sorted(swallowed)}


def clock_presets(netlist):
    """.ic lines of the idle detector in the netlist, or None where the netlist holds no detector."""
    try:
        netlist_text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the netlist: {error}") from error
    if has_detector(netlist_text):
        return detector_presets(netlist_text)
    if (ROOT / "cells/duty_det.sp").exists():
        raise MeasureError("cells/duty_det.sp exists but the netlist holds no duty_det; list it in the bench's cells")
    return None


def run_clock(folder, header, netlist, duty, codes, presets, starts=None, end=None, loads=True):
    folder = Path(folder)
    spice.run(folder, "clock", deck(header, netlist, duty, codes, presets, starts, end, loads), ["clock.txt"])
    return measure.read_wrdata(folder / "clock.txt", ["v(vdd)", "v(clk_p)", "v(xclock.ck_dcc)"])


def curve(header, netlist, folder, duty, codes=range(128), allow_swallow=False, aligned=True):
    """Duty error (ps) of clk_p at the final muxes for each code, and the narrowest ck_dcc phase (ps), in one run.

    A swallowed pulse raises, unless allow_swallow is set: then the narrowest phase is 0 and the codes
    concerned are listed, for the extreme input duties at which only the narrowest phase is wanted.
    Codes follow one another a code period apart, later where aligned asks for a sweep's divider phase.
    """
    presets = clock_presets(netlist)
    codes = checked_codes(codes)
    starts = code_starts(codes) if aligned else uniform_starts(len(codes))
    wave = run_clock(folder, header, netlist, duty, codes, presets, starts)
    return {"input_duty": duty, "codes": codes, **analyse(wave, codes, allow_swallow=allow_swallow, starts=starts),
            "detector_loaded": presets is not None}


def coarse_codes(step=COARSE_STEP):
    top = 2 ** BITS - 1
    return sorted(set(range(0, top + 1, step)) | {top})


def filled(measured):
    """Error (ps) of every code from a dict of measured code to error, linear between the measured codes."""
    codes = sorted(measured)
    if not codes or codes[0] != 0 or codes[-1] != 2 ** BITS - 1:
        raise MeasureError(f"the measured codes must include 0 and {2 ** BITS - 1}")
    values = np.array([measured[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a measured error is not a finite number")
    return [float(value) for value in np.interp(np.arange(2 ** BITS), codes, values)]


def rest_points(figures):
    """Duty errors (ps) at which the chopped loop's decision turns, straight and swapped, and their mean.

    Straight, a code reads high where gain x error + ripple + offset > 0, and swapped, where
    gain x error + ripple > offset. The trained code lies near the mean of the two.
    """
    try:
        gain, offset, ripple = (float(figures[key]) for key in ("gain_mv_per_ps", "offset_mv", "ripple_mv"))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"detector figures lack a number: {error}") from None
    if not (np.isfinite(offset) and np.isfinite(ripple) and gain > 0 and np.isfinite(gain)):
        raise MeasureError(f"detector figures {gain!r}, {offset!r}, {ripple!r} give no rest point")
    straight, swapped = -(offset + ripple) / gain, (offset - ripple) / gain
    return [straight, swapped, (straight + swapped) / 2]


def rest_window(errors, levels, margin=REST_MARGIN):
    """Codes within margin of each level's first and last crossing of the curve, or of the end code it runs to."""
    errors = np.asarray(errors, dtype=float)
    top = 2 ** BITS - 1
    if errors.shape != (top + 1,) or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a rest window needs a finite error for each of the {top + 1} codes")
    levels = list(levels)
    if not levels or not np.all(np.isfinite(levels)):
        raise MeasureError(f"rest levels {levels!r} are not finite numbers")
    window = set()
    for level in levels:
        high = errors > level
        turns = np.flatnonzero(high[1:] != high[:-1])
        if turns.size:
            low, high_code = int(turns.min()), int(turns.max()) + 1
        else:
            low = high_code = 0 if high[0] else top
        window.update(range(max(0, low - margin), min(top, high_code + margin) + 1))
    return sorted(window)


def short_curve(header, netlist, folder, duty, levels=(0.0,), margin=REST_MARGIN, allow_swallow=False, earlier=None):
    """Every code's duty error (ps) from a coarse pass and a fine pass about the loop's rest, the rest interpolated.

    The coarse pass takes coarse_codes(), and the fine pass every code of rest_window() at levels (ps)
    in order, each at the divider phase of a sweep of every code, and its values replace the coarse
    ones. Given earlier, a short curve at the same input duty, only the codes of the window that no
    fine pass has taken are run. measured_codes lists what was simulated.
    """
    folder = Path(folder)
    if earlier is None:
        passes = [curve(header, netlist, folder / "coarse", duty, coarse_codes(), allow_swallow, aligned=False)]
    elif earlier.get("input_duty") != duty or not earlier.get("passes"):
        raise MeasureError(f"the earlier curve is not a short curve at input duty {duty}")
    else:
        passes = list(earlier["passes"])

    measured = {code: error for part in passes for code, error in zip(part["codes"], part["error_ps"])}
    fine = {code for part in passes[1:] for code in part["codes"]}
    missing = [code for code in rest_window(filled(measured), levels, margin) if code not in fine]
    if missing:
        passes.append(curve(header, netlist, folder / f"fine{len(passes) - 1}", duty, missing, allow_swallow))
        measured.update(zip(passes[-1]["codes"], passes[-1]["error_ps"]))
        fine.update(missing)
    return {
        "input_duty": duty,
        "codes": list(range(2 ** BITS)),
        "error_ps": filled(measured),
        "measured_codes": sorted(measured),
        "fine_codes": sorted(fine),
        "narrowest_phase_ps": min(part["narrowest_phase_ps"] for part in passes),
        "swallowed_codes": sorted({code for part in passes for code in part["swallowed_codes"]}),
        "detector_loaded": passes[0]["detector_loaded"],
        "passes": passes,
    }


def unsafe_codes(trace, code, curve, figures, guard=GUARD_PS):
    """Codes of a training that the short curve should have measured.

    These are the trained code where the curve did not measure it, and each interpolated code that
    the duty loop compared whose error lies within guard (ps) of its chop state's turn.
    """
    measured = set(curve["measured_codes"])
    errors = curve["error_ps"]
    straight, swapped, _ = rest_points(figures)
    levels = {0: straight, 1: swapped}
    compared = 0
    unsafe = set() if code in measured else {code}
    for entry in trace:
        if not isinstance(entry, dict) or "loop" not in entry:
            raise MeasureError(f"garbled trace entry {entry!r}")
        if entry["loop"] != "duty":
            continue
        if not isinstance(entry.get("code"), int) or not 0 <= entry["code"] < 2 ** BITS \
                or entry.get("chop") not in levels:
            raise MeasureError(f"trace entry {entry!r} holds no code and chop state of the duty loop")
        compared += 1
        if entry["code"] not in measured and abs(errors[entry["code"]] - levels[entry["chop"]]) < guard:
            unsafe.add(entry["code"])
    if not compared:
        raise MeasureError("the trace holds no comparison of the duty loop")
    return sorted(unsafe)


def phase_starts(count):
    """Start of each code of a phase sweep (s after START), and the end of the last."""
    holds = [CODE_PERIODS if k < END_CODES or k >= count - END_CODES else PHASE_PERIODS for k in range(count)]
    ends = np.cumsum(holds) * PERIOD
    return [0.0] + [float(end) for end in ends[:-1]], float(ends[-1])


def phases(wave, codes, starts, end, start=START):
    """Narrowest ck_dcc phase (ps), and the codes held while a phase of ck_dcc or clk_p outlasted LONG_PHASE.

    Code k is held from start + starts[k] to the next code's start, and the last to start + end.
    """
    t = wave["time"]
    vdd = wave["v(vdd)"][t >= start]
    if vdd.size < 2 or np.ptp(vdd) > 1e-3 or not vdd[0] > 0:
        raise MeasureError("supply is not a steady positive level after the start")
    threshold = vdd[0] / 2
    if len(starts) != len(codes) or np.any(np.diff(list(starts) + [end]) <= 0):
        raise MeasureError("each code needs a start before the next code's and the end")
    begins = start + np.array(starts)
    end = start + end
    if end > t[-1] + 1e-15:
        raise MeasureError(f"run ends at {t[-1]:.6g} s, before the last code ends at {end:.6g} s")

    swallowed = set()
    narrowest = 0.0
    for name in ("v(xclock.ck_dcc)", "v(clk_p)"):
        v = wave[name]
        edges = measure.crossings(t, v, threshold, "both") if np.ptp(v[t >= start]) > threshold else np.array([])
        edges = edges[(edges >= start) & (edges <= end)]
        marks = np.concatenate(([start], edges, [end]))
        finishes = np.append(begins[1:], end)
        for begin, finish in zip(marks[:-1], marks[1:]):
            if finish - begin > LONG_PHASE * PERIOD:
                held = (begins < finish) & (finishes > begin)
                swallowed.update(code for code, inside in zip(codes, held) if inside)
        if name == "v(xclock.ck_dcc)" and edges.size > 1:
            narrowest = float(np.diff(edges).min())
    return {"narrowest_phase_ps": 0.0 if swallowed else narrowest * 1e12, "swallowed_codes": sorted(swallowed)}


def narrowest_codes(wave, codes, starts, end, count, start=START):
    """The count codes whose holds end the narrowest ck_dcc phases, in code order."""
    t = wave["time"]
    vdd = wave["v(vdd)"][t >= start]
    if vdd.size < 2 or not vdd[0] > 0:
        raise MeasureError("supply is not a steady positive level after the start")
    begins = start + np.array(starts)
    edges = measure.crossings(t, wave["v(xclock.ck_dcc)"], vdd[0] / 2, "both")
    edges = edges[(edges >= begins[0]) & (edges <= start + end)]
    if edges.size < 2:
        raise MeasureError("ck_dcc has no whole phase in the sweep")
    widths = np.diff(edges)
    owners = np.searchsorted(begins, edges[1:], side="right") - 1
    chosen = []
    for index in np.argsort(widths, kind="stable"):
        if codes[owners[index]] not in chosen:
            chosen.append(codes[owners[index]])
        if len(chosen) == count:
            break
    return sorted(chosen)


def loaded_swallows(header, netlist, folder, duty, codes, presets):
    """Codes whose pulse is lost at clk_p with the lane loads in place, each held a code period."""
    codes = checked_codes(codes)
    starts = uniform_starts(len(codes))
    wave = run_clock(folder, header, netlist, duty, codes, presets, starts)
    return phases(wave, codes, starts, starts[-1] + code_period())["swallowed_codes"]


def phase_sweep(header, netlist, folder, duty, codes=range(128)):
    """Narrowest ck_dcc phase (ps) over every code and the codes that swallow a pulse, PHASE_PERIODS a code.

    The sweep holds the receiver, the corrector and ck_buf with the wire loads of clk_p and clk_n. ck_buf
    unloaded passes pulses that the lane loads may swallow, and the narrowest go first, so the codes of
    the LOADED_CODES narrowest ck_dcc phases run again with every lane load in place.
    """
    codes = checked_codes(codes)
    presets = clock_presets(netlist)
    starts, end = phase_starts(len(codes))
    wave = run_clock(folder, header, netlist, duty, codes, None, starts, START + end, loads=False)
    bare = phases(wave, codes, starts, end)
    narrow = narrowest_codes(wave, codes, starts, end, LOADED_CODES)
    loaded = loaded_swallows(header, netlist, Path(folder) / "loaded", duty, narrow, presets)
    swallowed = sorted(set(bare["swallowed_codes"]) | set(loaded))
    return {"input_duty": duty, "codes": codes, "narrowest_phase_ps": 0.0 if swallowed else bare["narrowest_phase_ps"],
            "swallowed_codes": swallowed, "loaded_codes": narrow, "detector_loaded": presets is not None}


def summary(result):
    """Range from code 64, worst step and falling steps of a full curve."""
    if result["codes"] != list(range(2 ** BITS)):
        raise MeasureError("a summary needs every code from 0 to 127 in order")
    error = np.array(result["error_ps"])
    steps = np.diff(error)
    return {
        "range_low_ps": float(error[64] - error[0]),
        "range_high_ps": float(error[127] - error[64]),
        "step_max_ps": float(steps.max()),
        "falling_steps": int(np.count_nonzero(steps < 0)),
        "error_c64_ps": float(error[64]),
        "narrowest_phase_ps": result["narrowest_phase_ps"],
        "swallowed_codes": len(result["swallowed_codes"]),
    }


def width_pattern(widths, periods=LIMIT_PERIODS):
    """Blocks of periods with a narrow high phase, then the same with a narrow low phase: (block, high time)."""
    widths = sorted(widths, reverse=True)
    if not widths or any(not 0 < width < PERIOD / 2 for width in widths):
        raise MeasureError(f"phase widths must lie between 0 and {PERIOD / 2 * 1e12:.1f} ps")
    blocks = [("high", width, width) for width in widths] + [("low", width, PERIOD - width) for width in widths]
    return blocks, periods


def width_sources(blocks, periods):
    """Corrector output stand-in through 50 ohm, and a toggled reset for the probe synchroniser."""
    points, reset = [], [(0.0, 0)]
    for period in range(LIMIT_WARMUP, 0, -1):
        rise = LIMIT_START - period * PERIOD + PERIOD / 4
        points += [(rise - LIMIT_EDGE / 2, 0), (rise + LIMIT_EDGE / 2, 1),
                   (rise + PERIOD / 2 - LIMIT_EDGE / 2, 1), (rise + PERIOD / 2 + LIMIT_EDGE / 2, 0)]
    for index, (_, _, high) in enumerate(blocks):
        block = LIMIT_START + index * periods * PERIOD
        for period in range(periods):
            rise = block + period * PERIOD + PERIOD / 4
            points += [(rise - LIMIT_EDGE / 2, 0), (rise + LIMIT_EDGE / 2, 1),
                       (rise + high - LIMIT_EDGE / 2, 1), (rise + high + LIMIT_EDGE / 2, 0)]
        reset += [(block - CODE_EDGE / 2, 1), (block + CODE_EDGE / 2, 0),
                  (block + LIMIT_RESET * PERIOD - CODE_EDGE / 2, 0), (block + LIMIT_RESET * PERIOD + CODE_EDGE / 2, 1)]
    clock = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in [(0.0, 0)] + points)
    reset = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in reset)
    return [f"vdcc dcc_src 0 pwl({clock})", "rdcc dcc_src ck_dcc 50",
            f"vprobe probe_src 0 pwl({reset})", "rprobe probe_src probe_rst_n 100"]


def width_deck(header, netlist, blocks, periods, presets):
    stop = LIMIT_START + len(blocks) * periods * PERIOD + 10e-12
    loads = LOADS.replace("RAMP", f"{RAMP:.4e}")
    # the main even latch takes the divider output, so that it must write on every clk_n phase
    loads = loads.replace("xmain_d0 vdd_load clk_n", "xmain_d0 clk4g_i clk_n")
    lines = [
        "* clock buffers and their lane loads, fed with ever narrower phases",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vsupply vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        *width_sources(blocks, periods),
        "xbuffer ck_dcc clk_p clk_n vdd 0 ck_buf",
        "",
        loads,
        "* probe synchroniser, reset at the start of every block",
        "xrst_probe probe_rst_n clk_p probe_out vdd_load 0 rst_sync",
        DETECTOR + "\n".join(presets) + "\n" if presets is not None else "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(ck_dcc) v(clk4g_i) v(main_d0b) v(probe_out)",
        f"tran 0.25p {stop:.6e} 0 {STEP} uic",
        "wrdata width.txt v(vdd) v(ck_dcc) v(clk4g_i) v(main_d0b) v(probe_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_count(t, v, threshold, begin, end):
    above = v > threshold
    inside = (t >= begin) & (t <= end)
    return int(np.count_nonzero(above[inside][1:] != above[inside][:-1]))


def width_analyse(wave, blocks, periods, start=LIMIT_START):
    """Whether the divider, the probe latch and the probe synchroniser worked through each block."""
    t = wave["time"]
    vdd = wave["v(vdd)"][t >= start]
    if vdd.size < 2 or np.ptp(vdd) > 1e-3 or not vdd[0] > 0:
        raise MeasureError("supply is not a steady positive level after the start")
    threshold = vdd[0] / 2
    measure._cover(t, start, start + len(blocks) * periods * PERIOD)
    results = []
    for index, (kind, width, _) in enumerate(blocks):
        block = start + index * periods * PERIOD
        counted = (block + PERIOD, block + periods * PERIOD)
        divider = edge_count(t, wave["v(clk4g_i)"], threshold, *counted)
        latch = edge_count(t, wave["v(main_d0b)"], threshold, *counted)
        released = np.interp(block + (LIMIT_RESET - 0.25) * PERIOD, t, wave["v(probe_out)"]) < threshold
        synchronised = np.interp(block + periods * PERIOD - PERIOD / 8, t, wave["v(probe_out)"]) > threshold
        passed = min(divider, latch) >= periods - 2 and released and synchronised
        results.append({"phase": kind, "width_ps": width * 1e12, "divider_edges": divider, "latch_edges": latch,
                        "reset_held": bool(released), "reset_released": bool(synchronised), "passed": bool(passed)})

    limits = {}
    for kind in ("high", "low"):
        rows = [row for row in results if row["phase"] == kind]
        if not rows[0]["passed"]:
            raise MeasureError(f"even a {rows[0]['width_ps']:.1f} ps {kind} phase fails to clock the loads")
        passing = rows[0]["width_ps"]
        for row in rows[1:]:
            if not row["passed"]:
                break
            passing = row["width_ps"]
        limits[kind] = passing
    return {"limit_high_ps": limits["high"], "limit_low_ps": limits["low"],
            "limit_ps": max(limits.values()), "blocks": results}


def phase_limit(header, netlist, folder, widths=LIMIT_WIDTHS):
    """Narrowest high and low phase at the corrector output that still clocks the divider, latch and synchroniser."""
    try:
        netlist_text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the netlist: {error}") from error
    presets = detector_presets(netlist_text) if has_detector(netlist_text) else None
    blocks, periods = width_pattern(widths)
    folder = Path(folder)
    spice.run(folder, "width", width_deck(header, netlist, blocks, periods, presets), ["width.txt"])
    wave = measure.read_wrdata(folder / "width.txt", ["v(vdd)", "v(ck_dcc)", "v(clk4g_i)", "v(main_d0b)",
                                                      "v(probe_out)"])
    return width_analyse(wave, blocks, periods)


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if "SIGNOFF_CLK_DUTY" in os.environ:
        duties = [float(os.environ["SIGNOFF_CLK_DUTY"])]
    else:
        duties = [float(value) for value in arguments] or DUTIES

    limit = phase_limit(header, netlist, folder / "limit")
    (folder / "limit.json").write_text(json.dumps(limit, indent=1) + "\n")
    print(f"phase_limit_high_ps = {limit['limit_high_ps']:.6g}")
    print(f"phase_limit_low_ps = {limit['limit_low_ps']:.6g}")

    for duty in duties:
        name = f"d{round(duty * 100):02d}"
        result = curve(header, netlist, folder / name, duty, allow_swallow=not 0.4 <= duty <= 0.6)
        (folder / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
        for key, value in summary(result).items():
            print(f"{key}_{name} = {value:.6g}")
        print(f"phase_margin_ps_{name} = {result['narrowest_phase_ps'] - limit['limit_ps']:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError, OSError) as failure:
        print(f"dcc_curve failed: {failure}", file=sys.stderr)
        sys.exit(1)
