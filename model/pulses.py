import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from gialt import spice
from gialt.measure import MeasureError, read_wrdata
from gialt.netlist import NetlistError, statements, without_instance

ROOT = Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "netlists/frontend.sp"

UI = 62.5e-12
SAMPLES_PER_UI = 64
STEP = UI / SAMPLES_PER_UI
EDGE = 12e-12
CLOCK_DELAY = 100e-12
SLOT_ZERO = CLOCK_DELAY + EDGE / 2
RESET_RELEASE = 100e-12
# With the cubic resampling in cut, a 2.5 ps step reads the eye at 1e-12 of a 2 ps step to 0.02 mV
# at tt and ss and 0.06 mV at ff. A 3 ps step read 0.06 mV low at ss and 4 ps 0.05 mV high at tt.
MAX_STEP = 2.5e-12

TAPS = ("pre", "main", "post")
TAP_OFFSET = {"pre": -1, "main": 0, "post": 1}
TAP_LIMIT = 22

# slots of the run: each window holds one isolated bit of one tap
# The bias still creeps for about 30 slots after reset, and what is left of it under the first
# window reads as tail on the pre pulse: with the first window at 16 slots the eye at 1e-12 read
# 0.38 mV low at tt, at 24 slots 0.04 mV low, against 32 slots.
FIRST_WINDOW = 32
WINDOW = 22
REFERENCE = 8
LEAD = 4
SPAN = 21
BASELINE = 4

LOAD_OHM = 100.0
# the port is swept at 401 points and carried on the 10 MHz grid that the link model's FFTs need
AC_POINTS = 401
AC_START = 10e6
AC_STOP = 40e9
FREQUENCY_STEP = 10e6
FREQUENCIES = 4000

# the replica's comparator only loads the replica's own nodes, and its strobe is held low here
IDLE_BLOCK = ("replica", "swing_comparator")

# a pulse whose tail has not died out by the end of its span would be cut short
TAIL_LIMIT = 0.03
# bias still moving between the first and last window
DRIFT_LIMIT = 0.02


class PulseError(MeasureError):
    """A pulse run whose deck, waveform or codes give no valid pulse response."""


def check_codes(codes):
    try:
        tail, pre, post = (codes[key] for key in ("tail_code", "pre", "post"))
    except (KeyError, TypeError) as error:
        raise PulseError(f"codes need tail_code, pre and post: {error}") from None
    for name, value in (("tail_code", tail), ("pre", pre), ("post", post)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
            raise PulseError(f"{name} must be an integer, not {value!r}")
    if not 0 <= tail < 64:
        raise PulseError(f"tail_code {tail} is not a 6-bit code")
    if pre < 0 or post < 0 or pre + post > TAP_LIMIT:
        raise PulseError(f"illegal taps pre {pre} post {post}: pre + post must be 0 to {TAP_LIMIT}")
    # main as the logic drives it on main0 to main4
    return {"tail_code": int(tail), "pre": int(pre), "post": int(post), "main": TAP_LIMIT - pre - post}


def subckt_ports(path, name):
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", joined)
    if not found:
        raise PulseError(f"no .subckt {name} in {path}")
    return [port for port in found.group(1).split() if "=" not in port and port.lower() != "params:"]


def tie(value, width):
    return ["vdd" if value >> bit & 1 else "0" for bit in range(width)]


def connections(ports, codes):
    """Bench net for every port of the front end; a port this bench does not know is an error."""
    fixed = {"clk_p": "clk_p", "clk_n": "clk_n", "iref": "iref", "rst_n": "rst_n",
             "swing_chop": "0", "swing_strobe": "0", "swing_cmp": "swing_cmp",
             "pad_p": "pad_p", "pad_n": "pad_n", "vdd": "vdd", "vdd_mux": "vdd", "vdd_cal": "vdd", "vss": "0"}
    for tap in TAPS:
        for half in ("d0", "d0b", "d1", "d1b"):
            fixed[f"{tap}_{half}"] = f"{tap}_{half}"
    bits = {"pre": tie(codes["pre"], 5), "post": tie(codes["post"], 5),
            "main": tie(codes["main"], 5), "tail": tie(codes["tail_code"], 6)}
    for group, nets in bits.items():
        for index, net in enumerate(nets):
            fixed[f"{group}{index}"] = net

    unknown = [port for port in ports if port not in fixed]
    if unknown:
        raise PulseError(f"front-end ports {', '.join(unknown)} have no connection in the pulse bench")
    return [fixed[port] for port in ports]


def windows():
    """(tap, first slot) of each window, in run order."""
    return [(tap, FIRST_WINDOW + index * WINDOW) for index, tap in enumerate(TAPS)]


def slot_time(slot):
    return SLOT_ZERO + slot * UI


def data_sources(background=0):
    """PWL lines for the twelve half-rate inputs, each as the tap latches present an isolated bit.

    The data bit sits in an even slot. A bit in an even slot rides d0 and one in an odd slot d1,
    the input changes in the middle of the slot before and holds for two slots, and the bit of
    data slot r reaches pre in slot r - 1 and post in slot r + 1, so main takes it on d0 and pre
    and post on d1.
    """
    pulses = {f"{tap}_d{half}": [] for tap in TAPS for half in (0, 1)}
    for tap, start in windows():
        slot = start + REFERENCE + TAP_OFFSET[tap]
        pulses[f"{tap}_d{slot % 2}"].append(slot_time(slot) - UI / 2)

    lines = []
    for name, rises in pulses.items():
        levels = ("0", "{vdd}") if background == 0 else ("{vdd}", "0")
        for suffix, (low, high) in (("", levels), ("b", levels[::-1])):
            points = [(0.0, low)]
            for rise in rises:
                fall = rise + 2 * UI
                points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
                           (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
            pwl = " ".join(f"{time:.6e} {level}" for time, level in points)
            lines.append(f"V{name}{suffix} {name}{suffix}_src 0 pwl({pwl})")
            lines.append(f"X{name}{suffix} {name}{suffix}_src {name}{suffix} vdd_bench 0 bench_buffer")
    return lines


def wired():
    """Nets between the bench's drivers and the front end, which carry a wire load as in the lane."""
    return ["clk_p", "clk_n"] + [f"{tap}_{half}" for tap in TAPS for half in ("d0", "d0b", "d1", "d1b")]


def stop_time():
    last = max(start + REFERENCE - LEAD + SPAN for _, start in windows())
    return slot_time(last + 1)


def deck(header, netlist, codes, ports, frontend=FRONTEND, background=0):
    nets = connections(ports, codes)
    lines = [
        "front-end pulse responses of each tap into a 100 ohm differential load",
        f".include {header}",
        f".include {netlist}",
        f".include {frontend}",
        "",
        ".subckt bench_inv a y vdd vss params: n=2 p=3",
        "Np y a vdd vdd pmos_lvt nfin={p} l=20n asej={1.4e-15*p} adej={1.4e-15*p} psej={1.04e-7*p} pdej={1.04e-7*p}"
        " $ drive strength set by each instance",
        "Nn y a vss vss nmos_lvt nfin={n} l=20n asej={1.4e-15*n} adej={1.4e-15*n} psej={1.04e-7*n} pdej={1.04e-7*n}"
        " $ drive strength set by each instance",
        ".ends",
        "",
        "* cmos edges through 50 ohm, as the tap latches and clock buffers drive",
        ".subckt bench_buffer in out vdd vss params: n=6 p=9",
        "Rsource in a 50",
        "X1 a b vdd vss bench_inv n={n/3} p={p/3}",
        "X2 b out vdd vss bench_inv n={n} p={p}",
        ".ends",
        "",
        "* the plain Newton op fails on this deck before gmin stepping takes over",
        ".option noopiter",
        "",
        "* supplies",
        "Vfront vdd 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "Iref vdd_bench iref 40u",
        "",
        "* reset released before the first window",
        f"Vrst rst_src 0 dc 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + EDGE:.6e} {{vdd}})",
        "Rrst rst_src rst_n 100",
        "",
        "* half-rate clock, clk_p high in even slots",
        f"Vclk_p clk_p_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.6e} {EDGE:.6e} {EDGE:.6e} {UI - EDGE:.6e} {2 * UI:.6e})",
        f"Vclk_n clk_n_src 0 pulse({{vdd}} 0 {CLOCK_DELAY:.6e} {EDGE:.6e} {EDGE:.6e} {UI - EDGE:.6e} {2 * UI:.6e})",
        "Xclk_p clk_p_src clk_p vdd_bench 0 bench_buffer n=54 p=81",
        "Xclk_n clk_n_src clk_n vdd_bench 0 bench_buffer n=54 p=81",
        "",
        "* isolated bits on each tap in turn",
        *data_sources(background),
        "",
        "Xfront " + " ".join(nets) + " frontend",
        *(f"Cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in wired()),
        "",
        "* known load, and a probe for the output admittance",
        f"Rload pad_p pad_n {LOAD_OHM:g}",
        "Iprobe pad_n pad_p dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.25p {stop_time():.6e} 0 {MAX_STEP:.6e}",
        "wrdata pulses.txt pad_p pad_n",
        "",
        "* output admittance at the running state, reset released and data held",
        "let supply = v(vdd_bench)[0]",
        'set supply = "$&supply"',
        "alter vrst dc=$supply",
        f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let impedance = v(pad_p) - v(pad_n)",
        "wrdata impedance.txt impedance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_impedance(path):
    """Frequency and complex differential impedance on the 10 MHz grid, from an ac wrdata file.

    The sweep's admittance is carried onto the grid by a cubic spline of its real and imaginary
    parts, which follow the port's smooth G + jwC closely.
    """
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PulseError(f"{path}: cannot read: {error}") from None
    if rows.shape[1] != 3 or rows.shape[0] != AC_POINTS:
        raise PulseError(f"{path}: expected {AC_POINTS} rows of frequency, real and imaginary part")
    if not np.all(np.isfinite(rows)):
        raise PulseError(f"{path}: infinite or NaN value")
    sweep = np.linspace(AC_START, AC_STOP, AC_POINTS)
    if not np.allclose(rows[:, 0], sweep, rtol=1e-6):
        raise PulseError(f"{path}: ac sweep is not {AC_POINTS} points from {AC_START:g} to {AC_STOP:g} Hz")
    impedance = rows[:, 1] + 1j * rows[:, 2]
    if np.any(impedance == 0):
        raise PulseError(f"{path}: zero impedance")

    admittance = 1 / impedance
    grid = FREQUENCY_STEP * np.arange(1, FREQUENCIES + 1)
    spline = CubicSpline(rows[:, 0], admittance.real), CubicSpline(rows[:, 0], admittance.imag)
    return grid, 1 / (spline[0](grid) + 1j * spline[1](grid))


def without_idle_block(text, parent=IDLE_BLOCK[0], block=IDLE_BLOCK[1]):
    """Netlist text less the one instance of block inside .subckt parent, continuation lines joined."""
    lines = text.splitlines()
    try:
        first, end, kept = without_instance(lines, parent, block)
    except NetlistError as error:
        raise PulseError(str(error)) from None
    before = [lines[start:stop] for start, stop in statements(lines[:first])]
    after = [lines[end + start:end + stop] for start, stop in statements(lines[end:])]
    joined = [statement[0] + "".join(" " + line[1:] for line in statement[1:]) for statement in before + kept + after]
    return "\n".join(joined) + "\n"


def resample(t, v, grid):
    """v at the instants of grid, by a shape-preserving cubic through the waveform's own points."""
    t, v, grid = np.asarray(t, float), np.asarray(v, float), np.asarray(grid, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise PulseError("a waveform needs equal, finite time and value arrays of two points or more")
    if np.any(np.diff(t) <= 0):
        raise PulseError("waveform time does not increase")
    if grid.size and (grid[0] < t[0] or grid[-1] > t[-1]):
        raise PulseError(f"grid {grid[0]:.4g} to {grid[-1]:.4g} s reaches beyond the waveform")
    return PchipInterpolator(t, v)(grid)


def cut(t, v):
    """Each window's isolated-bit response less its held level, LEAD slots before its data slot onward."""
    grid = slot_time(0) + np.arange(int(round((t[-1] - slot_time(0)) / STEP))) * STEP
    sampled = resample(t, v, grid)
    period = 2 * SAMPLES_PER_UI

    pulses, levels, peaks = {}, [], []
    for tap, start in windows():
        quiet = (start + BASELINE) * SAMPLES_PER_UI
        first = (start + REFERENCE - LEAD) * SAMPLES_PER_UI
        index = first + np.arange(SPAN * SAMPLES_PER_UI)
        baseline = sampled[quiet + (index - quiet) % period]
        pulse = sampled[index] - baseline
        peak = np.max(np.abs(pulse))
        tail = np.max(np.abs(pulse[-SAMPLES_PER_UI:]))
        if not peak > 0 or tail > TAIL_LIMIT * peak:
            raise PulseError(f"{tap} pulse has not died out: {tail:.3g} V left of a {peak:.3g} V peak")
        pulses[tap] = pulse
        levels.append(np.mean(sampled[quiet:quiet + period]))
        peaks.append(peak)

    drift = np.max(levels) - np.min(levels)
    if drift > DRIFT_LIMIT * np.max(peaks):
        raise PulseError(f"held level moves by {drift * 1e3:.2f} mV between windows; the bias has not settled")
    return pulses, float(np.mean(levels))


def norton(pulse, frequency, impedance):
    """Differential Norton current (A, p side less n side) of a pad-voltage pulse into the measured port.

    The port impedance holds the load, so pad voltage over it is the floating current; the
    driver's current is twice that, and it is band-limited to the ac sweep.
    """
    pulse = np.asarray(pulse, dtype=float)
    count = int(round(1 / (frequency[1] - frequency[0]) / STEP))
    if count < len(pulse):
        raise PulseError("the ac sweep is too coarse for the pulse span")
    spectrum = np.fft.rfft(pulse, count)
    limit = len(frequency) + 1
    admittance = np.concatenate(([1 / impedance[0].real], 1 / impedance))
    current = np.zeros_like(spectrum)
    current[:limit] = 2 * spectrum[:limit] * admittance
    return np.fft.irfft(current, count)[:len(pulse)]


def measure(header, netlist, folder, codes, frontend=FRONTEND, background=0):
    """Pulse response of each tap of the front end at the corner of header, with the given codes.

    The result holds, for each tap, the differential pad voltage (V) into LOAD_OHM and the
    driver's Norton current (A) on a grid of SAMPLES_PER_UI a UI that starts LEAD UI before the
    data bit's slot, and the port's output admittance without the load. The deck leaves out
    IDLE_BLOCK, which moved the eye by less than 0.0001 mV.
    """
    codes = check_codes(codes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cells = without_idle_block(Path(netlist).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise PulseError(f"{netlist}: cannot read: {error}") from None
    (folder / "bench_cells.spice").write_text(cells)
    text = deck(header, folder / "bench_cells.spice", codes, subckt_ports(frontend, "frontend"), frontend, background)
    spice.run(folder, "pulses", text, outputs=("pulses.txt", "impedance.txt"))

    wave = read_wrdata(folder / "pulses.txt", ["pad_p", "pad_n"])
    frequency, impedance = read_impedance(folder / "impedance.txt")
    pulses, level = cut(wave["time"], wave["pad_p"] - wave["pad_n"])

    currents = {tap: norton(pulses[tap], frequency, impedance) for tap in TAPS}
    admittance = 1 / impedance - 1 / LOAD_OHM
    return {
        "codes": codes,
        "ui": UI,
        "samples_per_ui": SAMPLES_PER_UI,
        "lead_ui": LEAD,
        "load_ohm": LOAD_OHM,
        "held_level_v": level,
        "pad_v": {tap: pulses[tap].tolist() for tap in TAPS},
        "norton_a": {tap: currents[tap].tolist() for tap in TAPS},
        "frequency_hz": frequency.tolist(),
        "admittance_s": {"real": admittance.real.tolist(), "imag": admittance.imag.tolist()},
    }
