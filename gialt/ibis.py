"""Bench ibis (pad V-I tables, C_comp and fixture waveforms at a corner) and the writer of ibis/gialt.ibs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from gialt import replica, spice
from gialt.driver import (EDGE, code_sources, common_lines, corner_environment, data_nets, far_end,
                          state_alters, static_lines, taps, trained)
from gialt.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "ibis/gialt.ibs"
RESULT = "ibis.json"
COLUMNS = {"typ": "tt", "min": "ss", "max": "ff"}

# Every corner sweeps the same span, which holds -vdd to 2 vdd of the highest supply both as the pin
# voltage and as the supply less the pin voltage, so the three columns can share one voltage column.
SWEEP_LOW = -0.9
SWEEP_HIGH = 1.6
SWEEP_STEP = 0.005

# below about 3 GHz the pair reads up to 70% more (ff) through the tail node's slow path; the band from
# 4 GHz to the Nyquist frequency is the one the eye sees
AC_START = 4e9
AC_STOP = 8e9
AC_POINTS = 17
# the fit must hold to this at every point of the band, so that a resistance or an inductance fails
SPREAD_LIMIT = 0.10

FIXTURE_OHM = 50.0
DIFFERENTIAL_OHM = 100.0
# pad_n carries half of a 100 ohm termination to the pair's common mode in every run, because the
# pins share one tail and the off side's current follows the other pin's level
OTHER_OHM = 50.0
RISE = 50e-12
WINDOW = 500e-12
FALL = RISE + WINDOW
TABLE_STEP = 1e-12
WAVE_MAX_STEP = 0.5e-12

VI_ROWS = 100
WAVE_ROWS = 1000

# waveform end levels against the V-I tables, and settling over a waveform's last 20 ps
LEVEL_TOLERANCE = 5e-3
# least current (A) that the low state must sink beyond the high state at the supply
LEAST_TAIL = 1e-3

FIXTURES = {"vdd": "supply", "gnd": "ground"}
EDGES = ("rising", "falling")
COMMON = re.compile(r"^common\s*=\s*(\S+)\s*$", re.M)


# decks

def held_clock(supply):
    return [line for line in static_lines(supply, 0) if line.split()[0] in ("vclk_p", "rclk_p", "vclk_n", "rclk_n")]


def data_edges(supply):
    """Every data input through 50 ohm, low, high from RISE and low again from FALL."""
    lines = []
    for net in data_nets():
        low, high = (supply, 0) if net.endswith("b") else (0, supply)
        points = [(0.0, low), (RISE, low), (RISE + EDGE, high), (FALL, high), (FALL + EDGE, low)]
        pwl = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        lines += [f"v{net} {net}_src 0 pwl({pwl})", f"r{net} {net}_src {net} 50"]
    return lines


def other_pin(common_v):
    return [f"vcommon common 0 {common_v:.6g}", f"rother pad_n common {OTHER_OHM:g}"]


def control(lines):
    return [".option noopiter", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", ".end"]


def vi_deck(header, netlist, tail_code, supply, common_v):
    sweep = f"dc vpin {SWEEP_LOW:g} {SWEEP_HIGH:g} {SWEEP_STEP:g}"
    lines = [
        "* pad_p swept with the data held, pad_n terminated to the common mode",
        *common_lines(header, netlist, tail_code),
        *static_lines(supply, 1),
        *code_sources(taps(0), supply),
        *other_pin(common_v),
        "vpin pad_p 0 0",
        *control([sweep, "let current = -i(vpin)", "wrdata vi_high.txt current", "destroy all",
                  *state_alters(supply, 0),
                  sweep, "let current = -i(vpin)", "wrdata vi_low.txt current"]),
    ]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist, tail_code, supply):
    sweep = f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    measured = "let impedance = v(pad_p) - v(pad_n)"
    lines = [
        "* differential impedance of the pads with the data held, each pin on its own load",
        *common_lines(header, netlist, tail_code),
        *static_lines(supply, 1),
        *code_sources(taps(0), supply),
        "ipad pad_n pad_p dc 0 ac 1",
        *control([sweep, measured, "wrdata ac_high.txt impedance", "destroy all",
                  *state_alters(supply, 0),
                  sweep, measured, "wrdata ac_low.txt impedance"]),
    ]
    return "\n".join(lines) + "\n"


def fixture_deck(header, netlist, tail_code, supply, common_v):
    tran = f"tran 0.25p {FALL + WINDOW:.6e} 0 {WAVE_MAX_STEP:.6e}"
    lines = [
        "* pad_p rising and falling into the ibis fixtures, pad_n terminated to the common mode",
        *common_lines(header, netlist, tail_code),
        *held_clock(supply),
        *data_edges(supply),
        *code_sources(taps(0), supply),
        f"vfixture fixture 0 {supply:g}",
        f"rfixture_p pad_p fixture {FIXTURE_OHM:g}",
        *other_pin(common_v),
        *control([tran, "let pin = v(pad_p)", "wrdata fixture_vdd.txt pin", "destroy all",
                  "alter vfixture dc=0",
                  tran, "let pin = v(pad_p)", "wrdata fixture_gnd.txt pin"]),
    ]
    return "\n".join(lines) + "\n"


def common_deck(header, netlist, tail_code, supply):
    lines = [
        "* pad common mode into the bench load, data held high",
        *common_lines(header, netlist, tail_code),
        *static_lines(supply, 1),
        *code_sources(taps(0), supply),
        *far_end(),
        *control(["op", "let common = (v(pad_p) + v(pad_n))/2", "print common"]),
    ]
    return "\n".join(lines) + "\n"


def parse_common(report, supply):
    found = COMMON.findall(report)
    if len(found) != 1:
        raise MeasureError(f"common-mode run printed {len(found)} common lines, not 1")
    value = float(found[0])
    if not 0 < value < supply:
        raise MeasureError(f"pad common mode {value:.4g} V is outside 0 to vdd")
    return value


# readers

def read_columns(path, names):
    """Columns of a wrdata file with a header line, checked for count, order and finite values."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if header != names:
        raise MeasureError(f"{path}: columns {header}, expected {names}")
    if rows.shape[0] < 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: fewer than two rows, a short row, or a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not increase")
    return rows


def read_sweep(path):
    rows = read_columns(path, ["v-sweep", "current"])
    return rows[:, 0], rows[:, 1]


def read_ac(path):
    # a complex vector is written as its real and imaginary part under one name twice
    rows = read_columns(path, ["frequency", "impedance", "impedance"])
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


# measurements

def check_states(voltage, high, low, supply):
    """Raise unless the high state has the signs of a load to vdd and the low state sinks a tail current beyond it."""
    voltage, high, low = (np.asarray(values, float) for values in (voltage, high, low))
    if not (voltage.shape == high.shape == low.shape) or voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise MeasureError("pin voltage, high and low currents must be equal arrays in increasing voltage")
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise MeasureError("a pin current is not finite")
    if not (voltage[0] <= 0 and 2 * supply <= voltage[-1]):
        raise MeasureError(f"the sweep {voltage[0]:g} V to {voltage[-1]:g} V does not span 0 to 2 vdd")
    at_ground, at_double = np.interp([0.0, 2 * supply], voltage, high)
    if not at_ground < 0 < at_double:
        raise MeasureError(f"high-state current is {at_ground * 1e3:.3g} mA at 0 V and {at_double * 1e3:.3g} mA at "
                           "2 vdd: a load to vdd draws current out of the pin below vdd and into it above")
    tail = np.interp(supply, voltage, low - high)
    if not tail > LEAST_TAIL:
        raise MeasureError(f"the low state sinks {tail * 1e3:.3g} mA beyond the high state at vdd: "
                           "states swapped or the driver is off")


def pin_tables(voltage, high, low, supply, grid):
    """IBIS tables of one corner on grid: POWER Clamp (vdd less pin voltage) and Pulldown (pin voltage).

    The power clamp holds the whole high-state current and the pulldown the low state less the high
    state, so high = pullup (zero) + clamp and low = pulldown + clamp, with currents into the pin.
    """
    voltage, high, low, grid = (np.asarray(values, float) for values in (voltage, high, low, grid))
    check_states(voltage, high, low, supply)
    pins = supply - grid
    for name, values in (("pulldown", grid), ("power clamp", pins)):
        if values.min() < voltage[0] - 1e-9 or values.max() > voltage[-1] + 1e-9:
            raise MeasureError(f"the {name} table needs pin voltages {values.min():.4g} to {values.max():.4g} V, "
                               f"beyond the sweep {voltage[0]:.4g} to {voltage[-1]:.4g} V")
    return {"power_clamp": np.interp(pins, voltage, high),
            "pulldown": np.interp(grid, voltage, low - high)}


def capacitance(frequency, impedance):
    """Pad capacitance (F) from the admittance of the impedance; the loads' conductance is its real part."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.shape != impedance.shape or frequency.size < 2 or np.any(impedance == 0):
        raise MeasureError("frequency and impedance must be equal arrays of two points or more, none zero")
    omega = 2 * np.pi * frequency
    susceptance = (1 / impedance).imag
    value = float(np.sum(omega * susceptance) / np.sum(omega * omega))
    spread = np.max(np.abs(susceptance / omega - value)) / abs(value) if value else math.inf
    if not value > 0 or spread > SPREAD_LIMIT:
        raise MeasureError(f"pad admittance is not a capacitance: {value * 1e15:.4g} fF, spread {spread:.1%}")
    return value


def solve_pin(voltage, current, fixture_v, ohm=FIXTURE_OHM):
    """Pin voltage at which the pin's current equals what a resistor to fixture_v feeds it."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)

    def balance(v):
        return np.interp(v, voltage, current) - (fixture_v - v) / ohm

    low, high = voltage[0], voltage[-1]
    if balance(low) * balance(high) > 0:
        raise MeasureError(f"no pin voltage from {low:g} to {high:g} V balances a {ohm:g} ohm load to {fixture_v:g} V")
    return float(optimize.brentq(balance, low, high, xtol=1e-7))


def differential_swing(voltage, high, low, supply, ohm=DIFFERENTIAL_OHM):
    """Vppd of a pad pair, one pin high and one low, into ohm between them, from one pin's V-I curves."""
    voltage, high, low = (np.asarray(values, float) for values in (voltage, high, low))

    def balance(levels):
        plus, minus = levels
        across = (plus - minus) / ohm
        return [np.interp(plus, voltage, high) + across, np.interp(minus, voltage, low) - across]

    found = optimize.root(balance, [supply, supply - 0.2], tol=1e-10)
    if not found.success or max(abs(value) for value in balance(found.x)) > 1e-7:
        raise MeasureError(f"pad pair into {ohm:g} ohm has no solution: {found.message}")
    plus, minus = found.x
    if not plus > minus:
        raise MeasureError(f"the high pin sits at {plus:.4g} V below the low pin at {minus:.4g} V")
    return float(2 * (plus - minus))


def window(time, pin, start):
    """The pin from start over one window, on the table's time step, with time from start."""
    grid = np.arange(0.0, WINDOW - TABLE_STEP / 2, TABLE_STEP)
    if time[0] > start or time[-1] < start + grid[-1]:
        raise MeasureError(f"waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not cover the window at {start:.4g} s")
    return grid, np.interp(start + grid, time, pin)


def edge_figures(time, pin, rising):
    """Start and end levels and the 20-80% time of one edge."""
    time, pin = np.asarray(time, float), np.asarray(pin, float)
    start, end = pin[0], float(np.mean(pin[-20:]))
    if (end > start) != rising or abs(end - start) < 10 * LEVEL_TOLERANCE:
        raise MeasureError(f"{'rising' if rising else 'falling'} edge goes from {start:.4g} V to {end:.4g} V")
    if np.ptp(pin[-20:]) > LEVEL_TOLERANCE:
        raise MeasureError(f"the pin has not settled at the end of the window ({np.ptp(pin[-20:]) * 1e3:.3g} mV ripple)")
    sense = 1 if rising else -1
    times = []
    for fraction in (0.2, 0.8):
        level = start + fraction * (end - start)
        index = int(np.flatnonzero(sense * (pin - level) >= 0)[0])
        times.append(float(np.interp(level * sense, sense * pin[index - 1:index + 1], time[index - 1:index + 1])))
    return {"start_v": float(start), "end_v": end, "t20_s": times[0], "t80_s": times[1],
            "edge_20_80_ps": (times[1] - times[0]) * 1e12}


# bench

def ibis_bench(where):
    folder, header, netlist = where["folder"], where["header"], where["netlist"]
    supply = replica.supply_of(header)
    temperature = header_temperature(header)
    _, codes = trained(where["corner"], header, netlist, folder)
    tail_code = codes["tail_code"]

    report = spice.run(folder / "common", "common", common_deck(header, netlist, tail_code, supply))
    common_v = parse_common(report, supply)

    spice.run(folder / "vi", "vi", vi_deck(header, netlist, tail_code, supply, common_v),
              ["vi_high.txt", "vi_low.txt"])
    voltage, high = read_sweep(folder / "vi/vi_high.txt")
    voltage_low, low = read_sweep(folder / "vi/vi_low.txt")
    if not np.allclose(voltage, voltage_low):
        raise MeasureError("the two states were swept over different voltages")
    check_states(voltage, high, low, supply)

    # the pins share a tail, so a pin alone misses the coupling through it: C_comp is twice the pair's
    # differential capacitance, the pin's own capacitance as the lane drives it
    spice.run(folder / "ac", "ac", ac_deck(header, netlist, tail_code, supply), ["ac_high.txt", "ac_low.txt"])
    c_high = 2 * capacitance(*read_ac(folder / "ac/ac_high.txt"))
    c_low = 2 * capacitance(*read_ac(folder / "ac/ac_low.txt"))
    if abs(c_high - c_low) > 0.02 * c_high:
        raise MeasureError(f"C_comp is {c_high * 1e15:.4g} fF with data high and {c_low * 1e15:.4g} fF low, "
                           "but the pair is symmetric")

    spice.run(folder / "fixture", "fixture", fixture_deck(header, netlist, tail_code, supply, common_v),
              ["fixture_vdd.txt", "fixture_gnd.txt"])
    waves, figures = {}, {}
    for fixture, fixture_v in (("vdd", supply), ("gnd", 0.0)):
        wave = read_wrdata(folder / f"fixture/fixture_{fixture}.txt", ["pin"])
        for edge, start in (("rising", RISE), ("falling", FALL)):
            grid, pin = window(wave["time"], wave["pin"], start)
            waves[f"{edge}_{fixture}"] = {"fixture_v": fixture_v, "time": grid.tolist(), "pin": pin.tolist()}
            figures[f"{edge}_{fixture}"] = edge_figures(grid, pin, edge == "rising")
        # settled levels against the V-I curves into the same fixture
        figures[f"rising_{fixture}"]["dc_v"] = solve_pin(voltage, high, fixture_v)
        figures[f"falling_{fixture}"]["dc_v"] = solve_pin(voltage, low, fixture_v)

    result = {
        "corner": where["corner"], "vdd": supply, "temperature": temperature, "tail_code": tail_code,
        "common_v": common_v,
        "taps": taps(0),
        "vi": {"voltage": voltage.tolist(), "high": high.tolist(), "low": low.tolist()},
        "c_comp": {"value": c_high, "low_state": c_low},
        "waveforms": waves, "edges": figures,
    }
    (folder / RESULT).write_text(json.dumps(result) + "\n")

    mismatch = max(abs(row["end_v"] - row["dc_v"]) for row in figures.values())
    return {
        "tail_code": tail_code,
        "common_v": common_v,
        "c_comp_ff": c_high * 1e15,
        "c_comp_low_state_ff": c_low * 1e15,
        "swing_vdd_fixture_mv": (figures["rising_vdd"]["end_v"] - figures["falling_vdd"]["end_v"]) * 1e3,
        "swing_100ohm_vppd": differential_swing(voltage, high, low, supply),
        "rise_20_80_ps": figures["rising_vdd"]["edge_20_80_ps"],
        "fall_20_80_ps": figures["falling_vdd"]["edge_20_80_ps"],
        "rise_gnd_20_80_ps": figures["rising_gnd"]["edge_20_80_ps"],
        "fall_gnd_20_80_ps": figures["falling_gnd"]["edge_20_80_ps"],
        "waveform_dc_error_mv": mismatch * 1e3,
    }


def header_temperature(header):
    found = re.findall(r"(?im)^\.temp\s+([0-9.eE+-]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise MeasureError(f"{header} does not set .temp exactly once")
    return float(found[0])


# writer

def load_corner(path, corner):
    """One corner's tables from its bench result, checked for the corner, every part and finite values."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    try:
        if data["corner"] != corner:
            raise MeasureError(f"{path} holds corner {data['corner']!r}, not {corner}")
        vi = {key: np.asarray(data["vi"][key], float) for key in ("voltage", "high", "low")}
        waves = {f"{edge}_{fixture}": {"fixture_v": float(data["waveforms"][f"{edge}_{fixture}"]["fixture_v"]),
                                       "time": np.asarray(data["waveforms"][f"{edge}_{fixture}"]["time"], float),
                                       "pin": np.asarray(data["waveforms"][f"{edge}_{fixture}"]["pin"], float)}
                 for edge in EDGES for fixture in FIXTURES}
        loaded = {"corner": corner, "vdd": float(data["vdd"]), "temperature": float(data["temperature"]),
                  "tail_code": int(data["tail_code"]), "c_comp": float(data["c_comp"]["value"]),
                  "vi": vi, "waveforms": waves}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: missing or malformed entry: {error!r}") from None
    arrays = [*vi.values(), *(wave[key] for wave in waves.values() for key in ("time", "pin"))]
    numbers = [loaded["vdd"], loaded["temperature"], loaded["c_comp"]]
    if not all(np.all(np.isfinite(values)) for values in arrays + numbers) or not 0 < loaded["c_comp"] < 10e-12:
        raise MeasureError(f"{path}: a value that is not finite, or C_comp out of range")
    check_states(vi["voltage"], vi["high"], vi["low"], loaded["vdd"])
    for name, wave in waves.items():
        if wave["time"].shape != wave["pin"].shape or wave["time"].size < 2 or np.any(np.diff(wave["time"]) <= 0):
            raise MeasureError(f"{path}: waveform {name} is not a time series")
        rising = name.startswith("rising")
        figures = edge_figures(wave["time"], wave["pin"], rising)
        levels = {"high": solve_pin(vi["voltage"], vi["high"], wave["fixture_v"]),
                  "low": solve_pin(vi["voltage"], vi["low"], wave["fixture_v"])}
        for end, state in (("start", "low" if rising else "high"), ("end", "high" if rising else "low")):
            if abs(figures[f"{end}_v"] - levels[state]) > LEVEL_TOLERANCE:
                raise MeasureError(f"{path}: waveform {name} {end}s at {figures[f'{end}_v']:.4g} V where the V-I "
                                   f"tables give {levels[state]:.4g} V into the same fixture")
    return loaded


def columns_from(folders):
    """{'typ': tt, 'min': ss, 'max': ff} from the bench results in the given run folders."""
    if set(folders) != set(COLUMNS.values()):
        raise MeasureError(f"run folders are needed for {', '.join(COLUMNS.values())}, given {', '.join(folders)}")
    return {column: load_corner(Path(folders[corner]) / RESULT, corner) for column, corner in COLUMNS.items()}


def vi_grid(columns):
    top = max(data["vdd"] for data in columns.values())
    return np.linspace(-top, 2 * top, VI_ROWS)


def tables(columns):
    grid = vi_grid(columns)
    found = {column: pin_tables(data["vi"]["voltage"], data["vi"]["high"], data["vi"]["low"], data["vdd"], grid)
             for column, data in columns.items()}
    return grid, found


def table_swing(grid, found, supply):
    """Vppd into 100 ohm of one column, from its POWER Clamp and Pulldown tables alone."""
    voltage = grid
    high = np.interp(voltage, (supply - grid)[::-1], found["power_clamp"][::-1])
    return differential_swing(voltage, high, high + found["pulldown"], supply)


def edge_time(wave, rising):
    figures = edge_figures(wave["time"], wave["pin"], rising)
    return 0.6 * abs(figures["end_v"] - figures["start_v"]), figures["t80_s"] - figures["t20_s"]


def number(value, scale=1.0, suffix="", digits=4):
    return f"{value * scale:.{digits}f}{suffix}"


def row(cells, widths=(10, 14, 14, 14)):
    return " ".join(cell.rjust(width) for cell, width in zip(cells, widths)).rstrip()


def wrap(text, indent=0, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width - indent:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    if any(line.startswith(("[", "|")) for line in lines):
        raise MeasureError(f"a wrapped line would start a keyword or a comment: {text[:40]}")
    return [" " * indent + line for line in lines]


def notes(columns):
    typ, low, high = columns["typ"], columns["min"], columns["max"]
    paragraphs = [
        f"Columns: typ is the tt corner at {typ['vdd']:.3f} V and {typ['temperature']:g} C. min is ss at "
        f"{low['vdd']:.3f} V and {low['temperature']:g} C with resistors 15% high and capacitors 10% high. max "
        f"is ff at {high['vdd']:.3f} V and {high['temperature']:g} C with resistors 15% low and capacitors 10% low.",
        f"The tail code of each corner was trained on that corner's replica by the lane's own logic: "
        f"{typ['tail_code']} (typ), {low['tail_code']} (min) and {high['tail_code']} (max). Every table was "
        "taken at that code with the pre and post taps off and the main tap at 64 units. The algorithmic "
        "model applies the pre, main and post weights.",
        "A CML pin has no high-impedance state. The POWER Clamp table holds the whole high-state pin "
        "current (the 50 ohm load to vdd and the off device), the Pullup table is zero, and the Pulldown "
        "table holds the low-state current less the high-state current, so each state's pin current is "
        "reproduced under the usual IBIS semantics.",
        "V-I tables were swept on pad_p with the clock and the data held. Waveforms were taken with the clock "
        "held and one data edge at time zero into each fixture. In both, pad_n carried 50 ohm to the pair's "
        "common mode in a 100 ohm differential load, half of that termination, because the pins share "
        "one tail and the off side's current depends on the other pin's level.",
        "C_comp is twice the differential capacitance of the pair (pad and ESD stand-in, load, wire and the "
        "drains, with the coupling through the shared tail), fitted to the susceptance of an ac run from "
        f"{AC_START / 1e9:g} to {AC_STOP / 1e9:g} GHz with the data held. "
        "Its min and max columns hold "
        "the smallest and largest value as IBIS requires, so a corner's value may stand in another corner's "
        "column. The C Comp "
        "Corner keyword gives each corner's own value in its column.",
        "The rising ramp is taken into 50 ohm to ground and the falling ramp into 50 ohm to vdd, each from "
        "20% to 80% of the waveform's settled levels.",
        "The lane has no package. Package and pin parasitics are zero, and the board team adds its own.",
    ]
    lines = []
    for paragraph in paragraphs:
        lines += wrap(paragraph)
    return lines


def waveform_section(keyword, columns, edge, fixture):
    waves = {column: data["waveforms"][f"{edge}_{fixture}"] for column, data in columns.items()}
    time = waves["typ"]["time"]
    if time.size > WAVE_ROWS:
        raise MeasureError(f"{edge} waveform into the {FIXTURES[fixture]} fixture has {time.size} rows, "
                           f"more than {WAVE_ROWS}")
    fixture_v = {column: wave["fixture_v"] for column, wave in waves.items()}
    lines = [f"[{keyword}]", f"R_fixture = {FIXTURE_OHM:g}", f"V_fixture = {fixture_v['typ']:g}",
             f"V_fixture_min = {fixture_v['min']:g}", f"V_fixture_max = {fixture_v['max']:g}",
             "| " + row(["time", "V(typ)", "V(min)", "V(max)"])[2:]]
    values = {column: np.interp(time, wave["time"], wave["pin"]) for column, wave in waves.items()}
    for index, moment in enumerate(time):
        lines.append(row([number(moment, 1e12, "p", 1),
                          *(number(values[column][index], digits=5) for column in COLUMNS)]))
    return lines + [""]


def ibis_text(columns, run):
    grid, found = tables(columns)
    ccomp = {column: data["c_comp"] for column, data in columns.items()}
    cvalues = sorted(ccomp.values())
    ramps = {column: {"r": edge_time(data["waveforms"]["rising_gnd"], True),
                      "f": edge_time(data["waveforms"]["falling_vdd"], False)} for column, data in columns.items()}

    lines = [
        "| generated by gialt/ibis.py (make ibis); edit the generator, not this file",
        *(f"| {line}" for line in wrap(f"tables from {run}", width=76)),
        "|",
        "[IBIS Ver]      7.0",
        "[File Name]     gialt.ibs",
        "[File Rev]      1.0",
        "[Source]",
        *wrap("Simulations of the Gialt transmitter's transistor schematic in ngspice 45 on the ASAP7 "
              "predictive models (bench ibis of the project's sign-off configuration)."),
        "[Notes]",
        *notes(columns),
        "",
        "[Component]     gialt",
        "[Manufacturer]  Gialt",
        "[Package]",
        "| variable      typ     min     max",
        "R_pkg           0       NA      NA",
        "L_pkg           0       NA      NA",
        "C_pkg           0       NA      NA",
        "[Pin]  signal_name  model_name",
        "txp    txp          gialt_tx",
        "txn    txn          gialt_tx",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "txp         txn      0V     0ns         NA          NA",
        "",
        "[Model]         gialt_tx",
        "Model_type      Output",
        "Polarity        Non-Inverting",
        "| variable      typ           min           max",
        f"C_comp          {number(ccomp['typ'], 1e15, 'f', 2):<13} {number(cvalues[0], 1e15, 'f', 2):<13} "
        f"{number(cvalues[-1], 1e15, 'f', 2)}".rstrip(),
        "[C Comp Corner]",
        "| variable      typ           min           max",
        "C_comp          " + " ".join(f"{number(ccomp[column], 1e15, 'f', 2):<13}" for column in COLUMNS).rstrip(),
        "",
        "| variable              typ      min      max",
        "[Voltage Range]       " + "  ".join(f"{columns[column]['vdd']:.3f}" for column in COLUMNS),
        "[Temperature Range]   " + "  ".join(f"{columns[column]['temperature']:.1f}" for column in COLUMNS),
        "",
        "[Pulldown]",
        "| " + row(["voltage", "I(typ)", "I(min)", "I(max)"])[2:],
        *(row([number(volts), *(number(found[column]["pulldown"][index], 1e3, "m") for column in COLUMNS)])
          for index, volts in enumerate(grid)),
        "",
        "[Pullup]",
        "| " + row(["voltage", "I(typ)", "I(min)", "I(max)"])[2:],
        *(row([number(volts), "0", "0", "0"]) for volts in (grid[0], 0.0, grid[-1])),
        "",
        "[POWER Clamp]",
        "| " + row(["voltage", "I(typ)", "I(min)", "I(max)"])[2:],
        *(row([number(volts), *(number(found[column]["power_clamp"][index], 1e3, "m") for column in COLUMNS)])
          for index, volts in enumerate(grid)),
        "",
        "[Ramp]",
        "| variable  typ                min                max",
        *(f"dV/dt_{sense}    " + "  ".join(f"{ramps[column][sense][0]:.4f}/{ramps[column][sense][1] * 1e12:.2f}p"
                                            .ljust(17) for column in COLUMNS).rstrip() for sense in ("r", "f")),
        f"R_load = {FIXTURE_OHM:g}",
        "",
    ]
    for edge, keyword in (("rising", "Rising Waveform"), ("falling", "Falling Waveform")):
        for fixture in FIXTURES:
            lines += waveform_section(keyword, columns, edge, fixture)
    lines += [
        "[Algorithmic Model]",
        "Executable Linux_gcc_64 gialt_tx.so gialt_tx.ami",
        "[End Algorithmic Model]",
        "",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def summary(columns):
    grid, found = tables(columns)
    figures = {}
    for column, data in columns.items():
        corner = COLUMNS[column]
        waves = data["waveforms"]
        figures[f"{corner}_tail_code"] = data["tail_code"]
        figures[f"{corner}_swing_100ohm_vppd"] = table_swing(grid, found[column], data["vdd"])
        figures[f"{corner}_swing_vdd_fixture_mv"] = (waves["rising_vdd"]["pin"][-1] - waves["falling_vdd"]["pin"][-1]) * 1e3
        figures[f"{corner}_c_comp_ff"] = data["c_comp"] * 1e15
        figures[f"{corner}_rise_20_80_ps"] = edge_figures(waves["rising_vdd"]["time"], waves["rising_vdd"]["pin"],
                                                          True)["edge_20_80_ps"]
        figures[f"{corner}_fall_20_80_ps"] = edge_figures(waves["falling_vdd"]["time"], waves["falling_vdd"]["pin"],
                                                          False)["edge_20_80_ps"]
    return figures


def simulate(folder, cores):
    """signoff sim of bench ibis at every corner; the run folder of each corner."""
    folder = Path(folder).resolve()
    log = folder.parent / f"{folder.name}.log"
    code = spice.signoff_sim(["ibis"], COLUMNS.values(), folder, cores, log)
    folders = {corner: folder / "spec/ibis" / corner for corner in COLUMNS.values()}
    missing = [corner for corner, where in folders.items() if not (where / RESULT).exists()]
    if code != 0 or missing:
        raise MeasureError(f"signoff sim of bench ibis failed (exit {code}) or left no {RESULT} at "
                           f"{', '.join(missing) or 'no corner'}; see {log}")
    return folders


def main(arguments):
    if arguments[:1] == ["bench"]:
        where = corner_environment()
        where["folder"].mkdir(parents=True, exist_ok=True)
        for name, value in ibis_bench(where).items():
            print(f"{name} = {value:.6g}")
        return

    parser = argparse.ArgumentParser(prog="python -m gialt.ibis", description=__doc__)
    parser.add_argument("--folders", nargs=3, type=Path, metavar=("TT", "SS", "FF"),
                        help="run folders of bench ibis at tt, ss and ff, in place of a new run")
    parser.add_argument("--run", help="what made --folders")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--sim", type=Path, default=ROOT / "build/ibis/sim", help="folder of a new run")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    options = parser.parse_args(arguments)

    if options.folders:
        if not options.run:
            parser.error("--folders needs --run, the name of the run that made them")
        folders, run = dict(zip(COLUMNS.values(), options.folders)), options.run
    else:
        folders = simulate(options.sim, options.cores)
        run = " ".join(spice.signoff_sim_line(["ibis"], COLUMNS.values(), options.cores))
    columns = columns_from(folders)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(ibis_text(columns, run))
    for name, value in summary(columns).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError, OSError, RuntimeError) as failure:
        print(f"ibis failed: {failure}", file=sys.stderr)
        sys.exit(1)
