"""Benches driver and driver_rl: launch swing, de-emphasis over every post setting, and return loss."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from gialt import bench, measure, replica, spice
from gialt.measure import MeasureError
from gialt.netlist import without_instance
from model import plant

ROOT = Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "netlists/frontend.sp"

UI = 62.5e-12
EDGE = 12e-12
CLOCK_DELAY = 20e-12
SLOT_ZERO = CLOCK_DELAY + EDGE / 2
# 2 ps moved the de-emphasis at post 22 by 0.005 dB from 1 ps, in 60% of the time. 3 ps took 75% of
# the time of 2 ps but moved single settings by up to 0.024 dB at ss.
MAX_STEP = 2e-12

UNITS = 64
TAP_LIMIT = 22
TAP_OFFSET = {"pre": -1, "main": 0, "post": 1}
TAIL_CODES = 64

# Every tap holds the first bit at the operating point. The first two bits let the clocked mux
# tails settle, and the rising edge that ends them is not judged because its run has no known start.
MIN_RUN = 8
BITS = [0] * 2 + [1] * MIN_RUN + [0] * MIN_RUN + [1] * 2

# The settled level is the mean over two bits, a whole clock period, so the half-rate ripple of the
# mux tails averages out. It ends one and a half bits before the crossing, because the half-rate
# input of the next bit changes half a bit ahead of its slot and kicks the output through the mux.
SETTLED_BITS = 2
SETTLED_END = 1.5

AC_START = 10e6
AC_STOP = 8e9
AC_POINTS = 800
REFERENCE_OHM = 100.0

# The duty half of the model parameters is never judged here, because the benches read only
# tail_code and the preset's taps from the training. A straight corrector curve of 0.25 ps a code through zero at code 64 and a clean detector
# let the duty loop finish at once.
NEUTRAL_DUTY = {
    "input_duty": 0.5,
    "error_ps": [0.25 * (code - 64) for code in range(128)],
    "measured_codes": list(range(128)),
    "narrowest_phase_ps": 40.0,
    "detector": {"gain_mv_per_ps": 10.0, "offset_mv": 0.0, "tau_ns": 5.0, "latency_ns": 0.1, "ripple_mv": 0.0},
}

STATE = re.compile(r"^state\s+(\S+)\s+(\S+)\s*$", re.M)
SIDES = re.compile(r"^sides\s+(\S+)\s+(\S+)\s*$", re.M)


# tap settings

def taps(post, pre=0):
    if not isinstance(post, int) or not isinstance(pre, int) or pre < 0 or post < 0 or pre + post > TAP_LIMIT:
        raise ValueError(f"illegal taps pre={pre!r} post={post!r}: pre + post must be 0 to {TAP_LIMIT}")
    # main is the code that the logic drives on main0 to main4
    return {"pre": pre, "post": post, "main": TAP_LIMIT - pre - post}


def code_bits(value, width):
    return [value >> bit & 1 for bit in range(width)]


def tap_bits(setting):
    return {tap: code_bits(setting[tap], 5) for tap in ("pre", "post", "main")}


def check_tail_code(tail_code):
    if isinstance(tail_code, bool) or not isinstance(tail_code, (int, np.integer)) or not 0 <= tail_code < TAIL_CODES:
        raise ValueError(f"tail_code must be an integer 0 to {TAIL_CODES - 1}, not {tail_code!r}")
    return int(tail_code)


# deck parts

def bench_cells():
    return [
        ".subckt bench_inv a y vdd vss params: n=2 p=3",
        "Np y a vdd vdd pmos_lvt nfin={p} l=20n asej={1.4e-15*p} adej={1.4e-15*p} psej={1.04e-7*p} pdej={1.04e-7*p}"
        " $ drive strength set by each instance",
        "Nn y a vss vss nmos_lvt nfin={n} l=20n asej={1.4e-15*n} adej={1.4e-15*n} psej={1.04e-7*n} pdej={1.04e-7*n}"
        " $ drive strength set by each instance",
        ".ends",
        "",
        "* cmos edges from 50 ohm, as the clock buffers drive",
        ".subckt bench_buffer in out vdd vss params: n=6 p=9",
        "Rsource in a 50",
        "X1 a b vdd vss bench_inv n={n/3} p={p/3}",
        "X2 b out vdd vss bench_inv n={n} p={p}",
        ".ends",
    ]


def bench_frontend(frontend=FRONTEND):
    """Subcircuit frontend_bench: the front end's own lines without its swing replica, on the same ports.

    The replica only loads ibias in the driver's decks, and its 181 devices were 40% of the deck.
    """
    _, _, kept = without_instance(Path(frontend).read_text().splitlines(), "frontend", "replica")
    lines = [line for statement in kept for line in statement]
    lines[0] = re.sub(r"(?i)^\.subckt\s+frontend\s", ".subckt frontend_bench ", lines[0])
    return lines


def frontend_ports(frontend=FRONTEND):
    text = re.sub(r"\n\+", " ", Path(frontend).read_text())
    found = re.search(r"(?im)^\.subckt\s+frontend\s+(.*)$", text)
    if not found:
        raise MeasureError(f"no .subckt frontend in {frontend}")
    return [port for port in found.group(1).split() if "=" not in port and port.lower() != "params:"]


def frontend_instance(tail_code, frontend=FRONTEND, cell="frontend"):
    """The front end with its data, clock and tap-code nets on bench nets of the same name."""
    nets = {f"tail{bit}": "vdd" if level else "0" for bit, level in enumerate(code_bits(tail_code, 6))}
    # without the replica nothing drives swing_cmp, and a node with only a capacitor has no operating point
    swing_cmp = "swing_cmp" if cell == "frontend" else "0"
    nets |= {"iref": "iref", "rst_n": "vdd", "swing_chop": "0", "swing_strobe": "0", "swing_cmp": swing_cmp,
             "pad_p": "pad_p", "pad_n": "pad_n", "vdd": "vdd", "vdd_mux": "vdd", "vdd_cal": "vdd", "vss": "0"}
    ports = frontend_ports(frontend)
    for port in ports:
        if re.fullmatch(r"(pre|main|post)(_d[01]b?|[0-4])|clk_[pn]", port):
            nets.setdefault(port, port)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise MeasureError(f"front-end ports {', '.join(unknown)} have no connection in the driver bench")
    return "xfe " + " ".join(nets[port] for port in ports) + " " + cell


def code_sources(setting, supply):
    lines = []
    for tap, bits in tap_bits(setting).items():
        lines += [f"v{tap}{bit} {tap}{bit} 0 {level * supply:g}" for bit, level in enumerate(bits)]
    return lines


def code_alters(setting, supply):
    return [f"alter v{tap}{bit} dc={level * supply:g}"
            for tap, bits in tap_bits(setting).items() for bit, level in enumerate(bits)]


def data_nets():
    return [f"{tap}_d{half}{suffix}" for tap in TAP_OFFSET for half in (0, 1) for suffix in ("", "b")]


def slot_time(slot):
    return SLOT_ZERO + slot * UI


def tap_stream(bits, tap):
    """The bit that a tap's mux sends in each slot; pre leads main by one slot and post trails it.

    The first bit reaches back before slot 0 and the last one on past the end.
    """
    bits = np.asarray(bits)
    return bits[np.clip(np.arange(bits.size) - TAP_OFFSET[tap], 0, bits.size - 1)]


def half_rate_points(stream, half):
    """(time, level) corners of one half-rate input: slot k rides d(k mod 2), changes mid slot k - 1, holds two slots."""
    own = range(half, len(stream), 2)
    points = [(0.0, stream[half])]
    for previous, slot in zip(own, list(own)[1:]):
        if stream[slot] != stream[previous]:
            change = slot_time(slot) - UI / 2
            points += [(change - EDGE / 2, stream[previous]), (change + EDGE / 2, stream[slot])]
    return points


def data_sources(bits):
    lines = []
    for tap in TAP_OFFSET:
        stream = tap_stream(bits, tap)
        for half in (0, 1):
            points = half_rate_points(stream, half)
            for suffix, invert in (("", 0), ("b", 1)):
                name = f"{tap}_d{half}{suffix}"
                pwl = " ".join(f"{time:.6e} {{{level ^ invert}*vdd}}" for time, level in points)
                lines.append(f"v{name} {name}_src 0 pwl({pwl})")
                lines.append(f"r{name} {name}_src {name} 50")
    return lines


def clock_sources():
    return [
        f"vclk_p clk_p_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.6e} {EDGE:.6e} {EDGE:.6e} {UI - EDGE:.6e} {2 * UI:.6e})",
        f"vclk_n clk_n_src 0 pulse({{vdd}} 0 {CLOCK_DELAY:.6e} {EDGE:.6e} {EDGE:.6e} {UI - EDGE:.6e} {2 * UI:.6e})",
        "xclk_p clk_p_src clk_p vdd_bench 0 bench_buffer n=54 p=81",
        "xclk_n clk_n_src clk_n vdd_bench 0 bench_buffer n=54 p=81",
    ]


def common_lines(header, netlist, tail_code, frontend=FRONTEND, with_replica=True):
    """Includes, bench cells, supplies and the front end, or frontend_bench in its place without the replica."""
    placed = [frontend_instance(tail_code, frontend), "cswing swing_cmp 0 1f"] if with_replica else [
        "* swing replica left out, see bench_frontend", *bench_frontend(frontend), "",
        frontend_instance(tail_code, frontend, "frontend_bench")]
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {frontend}",
        "",
        *bench_cells(),
        "",
        "* supplies",
        "vfront vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "iref vdd_bench iref 40u",
        "",
        *placed,
        # wire loads of the mux inputs, as in the lane
        *(f"cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in ["clk_p", "clk_n", *data_nets()]),
    ]


def far_end():
    return ["* ideal bench load, no res_scale", "rfar pad_p pad_n 100", "cfar_p pad_p 0 150f", "cfar_n pad_n 0 150f"]


def sweep_deck(header, netlist, tail_code, posts, supply, bits=BITS, max_step=MAX_STEP, frontend=FRONTEND,
               with_replica=False):
    first = taps(posts[0])
    control = []
    for post in posts:
        control += [*code_alters(taps(post), supply),
                    f"tran 0.25p {stop_time(bits):.6e} 0 {max_step:.6e}",
                    "let vd = v(pad_p) - v(pad_n)",
                    "let vc = (v(pad_p) + v(pad_n))/2",
                    f"wrdata post{post:02d}.txt vd vc xfe.ibias",
                    "destroy all",
                    ""]
    lines = [
        "* driver bench, post taps with pre off",
        *common_lines(header, netlist, tail_code, frontend, with_replica),
        "",
        "* half-rate clock, clk_p high in even slots",
        *clock_sources(),
        "",
        "* data edges through 50 ohm, as the tap latches give them",
        *data_sources(bits),
        "",
        "* tap codes",
        *code_sources(first, supply),
        "",
        *far_end(),
        "",
        # the first Newton pass of the operating point takes thousands of iterations here, and gmin
        # stepping from the start takes about 160
        ".option noopiter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_time(bits=BITS):
    return slot_time(len(bits))


def static_lines(supply, level):
    """Clock held with clk_p high and every data input at level, each through 50 ohm."""
    lines = [f"vclk_p clk_p_src 0 {supply:g}", "rclk_p clk_p_src clk_p 50",
             "vclk_n clk_n_src 0 0", "rclk_n clk_n_src clk_n 50"]
    for net in data_nets():
        value = level ^ net.endswith("b")
        lines += [f"v{net} {net}_src 0 {value * supply:g}", f"r{net} {net}_src {net} 50"]
    return lines


def state_alters(supply, level):
    return [f"alter v{net} dc={(level ^ net.endswith('b')) * supply:g}" for net in data_nets()]


def swing_deck(header, netlist, tail_code, supply):
    lines = [
        "* driver launch swing, both data states at their operating points",
        *common_lines(header, netlist, tail_code, with_replica=False),
        *static_lines(supply, 1),
        *code_sources(taps(0), supply),
        *far_end(),
        ".option noopiter",
        ".control",
        "set num_threads=1",
        "op",
        "let high = v(pad_p) - v(pad_n)",
        "set high = \"$&high\"",
        *state_alters(supply, 0),
        "op",
        "let low = v(pad_p) - v(pad_n)",
        "echo state $high $&low",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def off_side_deck(header, netlist, tail_code, supply):
    """Operating point with taps off, main data high and the clock held, so main_p and main_n sit at the
    mux's high and low levels; prints the current of each side of the pair from its load and the far end."""
    lines = [
        "* driver pair, on and off side currents",
        *common_lines(header, netlist, tail_code, with_replica=False),
        *static_lines(supply, 1),
        *code_sources(taps(0), supply),
        *far_end(),
        "vscale scale 0 {res_scale}",
        ".option noopiter",
        ".control",
        "set num_threads=1",
        "op",
        "let far = (v(pad_p) - v(pad_n))/100",
        "let on_side = (v(vdd) - v(xfe.out_n))/(50*v(scale)) + far",
        "let off_side = (v(vdd) - v(xfe.out_p))/(50*v(scale)) - far",
        "echo sides $&on_side $&off_side",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rl_deck(header, netlist, tail_code, setting, supply):
    lines = [
        "* driver output impedance at its pads, data held high",
        *common_lines(header, netlist, tail_code, with_replica=False),
        *static_lines(supply, 1),
        *code_sources(setting, supply),
        "ipad pad_n pad_p dc 0 ac 1",
        ".option noopiter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let impedance = v(pad_p) - v(pad_n)",
        "wrdata impedance.txt impedance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurements

def parse_states(report):
    found = STATE.findall(report)
    if len(found) != 1:
        raise MeasureError(f"launch swing run printed {len(found)} state lines, not 1")
    high, low = (float(value) for value in found[0])
    if not (np.isfinite(high) and np.isfinite(low)) or not high > 0 > low:
        raise MeasureError(f"data states give {high:.4g} V and {low:.4g} V, not a positive and a negative level")
    return high, low


def parse_sides(report):
    """On and off side currents (A) of the pair from an off-side run."""
    found = SIDES.findall(report)
    if len(found) != 1:
        raise MeasureError(f"off-side run printed {len(found)} sides lines, not 1")
    try:
        on, off = (float(value) for value in found[0])
    except ValueError:
        raise MeasureError(f"off-side run printed {found[0]}, not two numbers") from None
    return on, off


def off_share_pct(on, off):
    """Off side's share (%) of the pair's tail current."""
    # an off side at or above the on side means swapped sides or a pair that is not switched
    if not (np.isfinite(on) and np.isfinite(off)) or not on > 0 or off < -1e-3 * on or off >= on:
        raise MeasureError(f"pair sides of {on:.4g} A and {off:.4g} A are not an on and an off side")
    return float(max(off, 0.0) / (on + max(off, 0.0)) * 100)


def off_side(header, netlist, folder, tail_code):
    """The driver pair's off-side share (%) of its tail current with taps off at tail_code."""
    tail_code = check_tail_code(tail_code)
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    supply = replica.supply_of(header)
    report = spice.run(folder, "off_side", off_side_deck(header, netlist, tail_code, supply))
    return off_share_pct(*parse_sides(report))


def tail_span(swing):
    """Driver current at tail_code 63 over code 0, from the replica's characterisation."""
    try:
        current = np.asarray(swing["current_ma"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the characterisation holds no current_ma curve of numbers") from None
    if current.shape != (TAIL_CODES,) or not np.all(np.isfinite(current)) or not np.all(current > 0):
        raise MeasureError(f"current_ma must hold {TAIL_CODES} positive finite values")
    return float(current[-1] / current[0])


def code_margin(tail_code):
    """Codes between tail_code and the nearer end of the range."""
    if isinstance(tail_code, bool) or not isinstance(tail_code, (int, np.integer)) or not 0 <= tail_code < TAIL_CODES:
        raise MeasureError(f"tail_code must be an integer 0 to {TAIL_CODES - 1}, not {tail_code!r}")
    return int(min(tail_code, TAIL_CODES - 1 - tail_code))


def launch_swing(header, netlist, folder, tail_code, frontend=FRONTEND):
    """Launch swing (Vppd) with taps off at tail_code into the bench load, from the settled levels of the bench's run."""
    tail_code = check_tail_code(tail_code)
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    files = run_settings(header, netlist, folder, tail_code, replica.supply_of(header), posts=[0],
                         frontend=Path(frontend).resolve())
    return settings({0: files[0]})[0]["swing_vppd"]


def launch_swing_op(header, netlist, folder, tail_code):
    """Launch swing (Vppd) with taps off from the operating points of both data states, clocks held.

    It reads low at ss, because the running clock dips the mux outputs at every crossing and so
    shuts the driver pair's off side further than a held clock does.
    """
    tail_code = check_tail_code(tail_code)
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    supply = replica.supply_of(header)
    report = spice.run(folder, "launch_swing", swing_deck(header, netlist, tail_code, supply))
    high, low = parse_states(report)
    return high - low


def edges(t, v, ui):
    """Zero crossings of a differential waveform, their direction, and the run (UI) that each one ends.

    The first crossing ends a run of unknown length, given as 0.
    """
    times = measure.crossings(t, v, 0.0, "both")
    if times.size < 3:
        raise MeasureError(f"{times.size} crossings are too few to find a run")
    rising = np.interp(times + ui / 4, t, v) > 0
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("crossings do not alternate in direction")
    spans = np.diff(times) / ui
    runs = np.rint(spans)
    if np.any(runs < 1) or np.any(np.abs(spans - runs) > 0.25):
        raise MeasureError(f"crossings are off the UI grid by up to {np.max(np.abs(spans - runs)):.2f} UI")
    return times, rising, np.concatenate(([0], runs)).astype(int)


def deemphasis(t, v, ui, t_begin, t_end, min_run=MIN_RUN):
    """De-emphasis of the first bit after each run of min_run bits or more, from t_begin to t_end.

    The rising figure is 20·log10 of the peak of a high first bit over the settled high level, and
    the falling one the same for low levels. droop_mv is the largest change of a run's level
    between its settled window and the two bits before it.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    times, rising, runs = edges(t, v, ui)
    levels = {True: [], False: []}
    peaks = {True: [], False: []}
    droop = []
    for time, up, run in zip(times, rising, runs):
        if run < min_run:
            continue
        end = time - SETTLED_END * ui
        start = end - SETTLED_BITS * ui
        if start - SETTLED_BITS * ui >= t_begin and end <= t_end:
            # a rising crossing ends a low run
            level = measure.window_mean(t, v, start, end)
            levels[not up].append(level)
            droop.append(abs(level - measure.window_mean(t, v, start - SETTLED_BITS * ui, start)))
        if time >= t_begin and time + ui <= t_end:
            inside = (t >= time) & (t <= time + ui)
            peaks[up].append(v[inside].max() if up else v[inside].min())

    figures = {}
    for up, name in ((True, "rising"), (False, "falling")):
        if not levels[up] or not peaks[up]:
            raise MeasureError(f"no {name} first bit after a run of {min_run} or more with a settled level in the window")
        sign = 1 if up else -1
        level = sign * float(np.mean(levels[up]))
        peak = sign * np.array(peaks[up])
        if not level > 0 or not np.all(peak > 0):
            raise MeasureError(f"{name} settled level {level:.4g} V or first-bit peak {peak.min():.4g} V "
                               "is on the wrong side of zero")
        figures[f"{name}_db"] = float(np.mean(20 * np.log10(peak / level)))
        figures[f"{name}_level"] = level
        figures[f"{name}_peak"] = float(np.mean(peak))
        figures[f"{name}_events"] = len(peak)
    figures["swing_vppd"] = figures["rising_level"] + figures["falling_level"]
    figures["droop_mv"] = max(droop) * 1e3
    return figures


def summarise(table):
    """Row figures from {post: (rising dB, falling dB)} over every post setting from 0 to 22, worse polarity first."""
    posts = sorted(table)
    if posts != list(range(TAP_LIMIT + 1)):
        raise MeasureError(f"settings {posts} are not every post setting from 0 to {TAP_LIMIT}")
    values = np.array([table[post] for post in posts], dtype=float)
    if values.shape != (TAP_LIMIT + 1, 2) or not np.all(np.isfinite(values)):
        raise MeasureError("each setting needs a finite rising and falling de-emphasis")
    return {"deemph_max_db": float(values[-1].min()),
            "deemph_step_db": float(np.max(np.abs(np.diff(values, axis=0)))),
            "deemph_zero_db": float(np.max(np.abs(values[0])))}


def ideal_db(post, pre=0):
    return 20 * np.log10(UNITS / (UNITS - 2 * (pre + post)))


def read_impedance(path):
    """Frequency and complex differential impedance from an ac wrdata file."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if rows.shape[1] != 3 or rows.shape[0] < 2:
        raise MeasureError(f"{path}: expected rows of frequency, real and imaginary part")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: infinite, NaN or unordered value")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def return_loss(frequency, impedance, start=AC_START, stop=AC_STOP, reference=REFERENCE_OHM):
    """Smallest −20·log10|Sdd11| (dB) over start to stop and its frequency, for a differential impedance."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.shape != impedance.shape or frequency.size < 2:
        raise MeasureError("frequency and impedance must be equal arrays of two points or more")
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                           f"{start:.4g} to {stop:.4g} Hz")
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    reflection = np.abs((impedance[inside] - reference) / (impedance[inside] + reference))
    with np.errstate(divide="ignore"):
        loss = -20 * np.log10(reflection)
    worst = int(np.argmin(loss))
    if not np.isfinite(loss[worst]):
        raise MeasureError("the port matches the reference at every frequency, which no driver does")
    return float(loss[worst]), float(frequency[inside][worst])


# benches

def corner_environment():
    try:
        return {"corner": os.environ["SIGNOFF_CORNER"],
                "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                "folder": Path(os.environ["SIGNOFF_DIR"]).resolve()}
    except KeyError as missing:
        raise MeasureError(f"the bench runs under signoff, and {missing} is not set") from None


def trained(corner, header, netlist, folder):
    """The replica measured at the corner, and the codes that the logic trains on it."""
    swing = replica.characterise(header, netlist, folder / "replica")
    params = plant.check({"corner": corner, "duty": NEUTRAL_DUTY, "swing": swing})
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    codes = bench.trained_codes(params, folder, "1m")
    return swing, {key: codes[key] for key in ("tail_code", "pre", "post", "main")}


def run_settings(header, netlist, folder, tail_code, supply, posts=range(TAP_LIMIT + 1), max_step=MAX_STEP,
                 frontend=FRONTEND):
    """Post settings one after another in one deck; the waveform file of each."""
    posts = list(posts)
    where = folder / "sweep"
    text = sweep_deck(header, netlist, tail_code, posts, supply, max_step=max_step, frontend=frontend)
    spice.run(where, "sweep", text, [f"post{post:02d}.txt" for post in posts])
    return {post: where / f"post{post:02d}.txt" for post in posts}


def check_bits(t, v, bits=BITS, ui=UI):
    """Raise unless the waveform's crossings have the directions and runs of the bits sent."""
    _, rising, runs = edges(t, v, ui)
    changes = np.flatnonzero(np.diff(bits)) + 1
    expected_rising = [bool(bits[index]) for index in changes]
    expected_runs = np.diff(changes).tolist()
    if rising.tolist() != expected_rising or runs[1:].tolist() != expected_runs:
        found = ["rise" if up else "fall" for up in rising]
        sent = ["rise" if up else "fall" for up in expected_rising]
        raise MeasureError(f"pads show edges {found} with runs {runs[1:].tolist()} where {sent} with runs "
                           f"{expected_runs} were sent")


def settings(files):
    """De-emphasis figures of each post setting's waveform file."""
    rows = {}
    for post, path in sorted(files.items()):
        wave = measure.read_wrdata(path, ["vd"])
        check_bits(wave["time"], wave["vd"])
        rows[post] = deemphasis(wave["time"], wave["vd"], UI, slot_time(0), stop_time()) | {"ideal_db": ideal_db(post)}
    return rows


def driver_bench(where):
    folder = where["folder"]
    header, netlist = where["header"], where["netlist"]
    supply = replica.supply_of(header)
    swing, codes = trained(where["corner"], header, netlist, folder)
    tail_code = codes["tail_code"]

    rows = settings(run_settings(header, netlist, folder, tail_code, supply))
    (folder / "settings.json").write_text(json.dumps(rows, indent=1) + "\n")
    table = {post: (row["rising_db"], row["falling_db"]) for post, row in rows.items()}
    swing_vppd = rows[0]["swing_vppd"]
    operating = launch_swing_op(header, netlist, folder / "launch_swing_op", tail_code)
    return {
        "tail_code": tail_code,
        "tail_code_margin": code_margin(tail_code),
        "tail_span": tail_span(swing),
        "driver_off_side_pct": off_side(header, netlist, folder / "off_side", tail_code),
        "aim_current_ma": swing["aim_current_ma"],
        "launch_swing_vppd": swing_vppd,
        "launch_swing_op_vppd": operating,
        "launch_swing_op_error_pct": abs(operating / swing_vppd - 1) * 100,
        "run_droop_mv": max(row["droop_mv"] for row in rows.values()),
        **summarise(table),
        "deemph_post11_db": min(table[11]),
        "deemph_error_max_db": max(abs(value - ideal_db(post)) for post in table for value in table[post]),
        "deemph_polarity_max_db": max(abs(rising - falling) for rising, falling in table.values()),
        "post22_swing_vppd": rows[TAP_LIMIT]["swing_vppd"],
    }


def driver_rl_bench(where):
    folder = where["folder"]
    header, netlist = where["header"], where["netlist"]
    supply = replica.supply_of(header)
    _, codes = trained(where["corner"], header, netlist, folder)
    setting = taps(codes["post"], codes["pre"])
    spice.run(folder / "ac", "rl", rl_deck(header, netlist, codes["tail_code"], setting, supply), ["impedance.txt"])
    frequency, impedance = read_impedance(folder / "ac" / "impedance.txt")
    loss, worst = return_loss(frequency, impedance)
    return {"tail_code": codes["tail_code"], "pre": codes["pre"], "post": codes["post"],
            "return_loss_db": loss, "return_loss_worst_ghz": worst * 1e-9,
            "output_resistance_ohm": float(impedance[0].real)}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.driver")
    parser.add_argument("bench", choices=("driver", "driver_rl"))
    options = parser.parse_args(arguments)
    where = corner_environment()
    where["folder"].mkdir(parents=True, exist_ok=True)
    figures = driver_bench(where) if options.bench == "driver" else driver_rl_bench(where)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError, OSError, RuntimeError) as failure:
        print(f"driver bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
