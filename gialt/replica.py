"""Swing part of the model parameters: the replica's level and the driver's current over tail_code."""

import json
import re
import sys
from pathlib import Path

import numpy as np

from gialt import measure, spice

ROOT = Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "netlists/frontend.sp"
TAIL_CODES = 64
MAIN_TAPS_OFF = 22

STROBE_PERIOD = 500e-12
EDGE = 20e-12
# the levels change this long after each strobe's rising edge, once its decision has reached out
MOVE_AT = 200e-12
LATENCY_OVERDRIVES_MV = [4.0, -4.0, 2.0, -2.0]
# seven decisions halving from 3.2 mV find a trip within 6.3 mV of the target to 0.1 mV
SEARCH_GRID_MV = 0.1
SEARCH_MOVES = 6
# Ramps of 1 ps and more at the edges of a move window left the first move up to 2.3e-4 of its size
# short, so the ramps are 0.1 ps, and a strobe's level may differ from the plan by this share of the grid.
SEARCH_TOLERANCE = 0.02
STEP_CODES = (24, 40)
STEP_TIME = 0.2e-9
# The driver nears triode at ss, where ibias creeps in on a tail of about 0.85 ns after a 63% time
# near 0.6 ns, and 4 ns of hold still left it 0.25% short.
STEP_HOLD = 6.0e-9
# the level may move by no more than this share of the step over the last tenth of each hold
SETTLED_DRIFT = 0.002
# sweep points over which one bit moves from one level to the other
SWEEP_RAMP = 10
ROW = re.compile(r"^row\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def front_end_lines(codes):
    """Front end with taps off, data static with main_p high, clocks still, far end of 100 ohm."""
    main = ["vdd" if MAIN_TAPS_OFF >> bit & 1 else "0" for bit in range(5)]
    data = ["vdd", "0"] * 6
    ports = (data + ["vdd", "0"] + ["0"] * 10 + main + codes
             + ["iref", "vdd", "0", "0", "swing_cmp", "pad_p", "pad_n", "vdd", "vdd", "vdd", "0"])
    return [
        "vdd vdd 0 {vdd}",
        "vbias vdd_bias 0 {vdd}",
        "iref vdd_bias iref 40u",
        "vscale scale 0 {res_scale}",
        "xfe " + " ".join(ports) + " frontend",
        "rfar pad_p pad_n 100",
        "cload swing_cmp 0 1f",
    ]


def code_path(codes):
    """States from the first code through every one of codes, one bit flipped a step, and the
    position in that path of each code."""
    codes = [int(code) for code in codes]
    if codes == list(range(TAIL_CODES)):
        # Gray order visits every code with one bit flipped a step
        path = [index ^ (index >> 1) for index in range(TAIL_CODES)]
        return path, [path.index(code) for code in codes]
    path, places = [codes[0]], [0]
    for code in codes[1:]:
        for bit in range(6):
            if (path[-1] ^ code) >> bit & 1:
                path.append(path[-1] ^ 1 << bit)
        places.append(len(path) - 1)
    return path, places


def sweep_deck(header, netlist, frontend=FRONTEND, step=1, ramp=SWEEP_RAMP):
    """The front end over tail_code 0 to 63 in steps of step, as one dc sweep of a code source."""
    # A bit that jumps between codes moves a tail_dac cascode gate by about 0.3 V, and Newton's method
    # from the last point then fails and falls back to gmin stepping. Several bits ramped together met
    # points that even gmin and source stepping could not solve. So the sweep flips one bit at a time,
    # in Gray order where it visits every code, ramped over ramp points, and reads only the points
    # that hold a code.
    codes = list(range(0, TAIL_CODES, step))
    path, places = code_path(codes)
    bits = []
    for bit in range(6):
        corners = {0: path[0] >> bit & 1, (len(path) - 1) * ramp: path[-1] >> bit & 1}
        for place in range(1, len(path)):
            if (path[place] ^ path[place - 1]) >> bit & 1:
                corners[(place - 1) * ramp] = path[place - 1] >> bit & 1
                corners[place * ramp] = path[place] >> bit & 1
        table = ", ".join(f"{point}, {level}" for point, level in sorted(corners.items()))
        bits.append(f"bt{bit} t{bit} 0 v = {{vdd}}*pwl(v(code), {table})")
    lines = [
        "* replica and driver over tail_code",
        f".include {header}",
        f".include {netlist}",
        f".include {frontend}",
        *front_end_lines([f"t{bit}" for bit in range(6)]),
        "vcode code 0 0",
        *bits,
        "* at ff some codes met a singular matrix on the first Newton pass, so the first point starts with",
        "* gmin stepping, as does any later one where Newton's method from the last point fails",
        ".option noopiter",
        ".control",
        "set num_threads=1",
        f"dc vcode 0 {(len(path) - 1) * ramp} 1",
        "let applied = (" + " + ".join(f"{2 ** bit}*v(t{bit})" for bit in range(6)) + ")/v(vdd)",
        "let current = (2*v(vdd) - v(xfe.out_p) - v(xfe.out_n))/(50*v(scale))",
        "let reference = v(xfe.xreplica.ref)",
        "let on_drain = v(xfe.xreplica.drain)",
        "let off_drain = v(xfe.xreplica.drain_off)",
    ]
    for place in places:
        point = place * ramp
        lines += [f"let point_{name} = {vector}[{point}]" for name, vector in
                  (("code", "applied"), ("current", "current"), ("reference", "reference"), ("on", "on_drain"),
                   ("off", "off_drain"))]
        lines.append("echo row $&point_code $&point_current $&point_reference $&point_on $&point_off")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(report, supply, codes=range(TAIL_CODES)):
    """Rows of a sweep log in mA and mV; the code of each row is the one its bit sources applied.

    The comparator sees ref - drain. The off side's current moves ref, so the target is the mean drop of
    ref under the supply, and swing_mv is that target plus the comparator's input, which keeps
    swing_mv - target_mv equal to what the comparator judges at every code.
    """
    codes = np.asarray(codes, dtype=float)
    rows = ROW.findall(report)
    if len(rows) != len(codes):
        raise measure.MeasureError(f"tail_code sweep gave {len(rows)} rows, not {len(codes)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise measure.MeasureError("tail_code sweep row holds a value that is not a number") from None
    if not np.all(np.isfinite(table)) or not np.allclose(table[:, 0], codes, rtol=0, atol=1e-3):
        raise measure.MeasureError(f"tail_code sweep applied codes {[row[0] for row in rows]}, "
                                   f"not {codes.astype(int).tolist()}, or a value is not finite")
    reference, on_drain, off_drain = table[:, 2], table[:, 3], table[:, 4]
    target_mv = float(np.mean(supply - reference)) * 1e3
    return {"current_ma": table[:, 1] * 1e3, "swing_mv": target_mv + (reference - on_drain) * 1e3,
            "target_mv": target_mv, "reference_v": reference, "off_drain_v": off_drain,
            "on_drop_mv": (supply - on_drain) * 1e3}


def aim_current(swing_mv, current_ma, target_mv):
    """Driver current at which the replica's level crosses the target, by linear interpolation."""
    swing_mv, current_ma = np.asarray(swing_mv, float), np.asarray(current_ma, float)
    if np.any(np.diff(swing_mv) <= 0):
        raise measure.MeasureError("replica level does not rise with every tail_code step")
    if not swing_mv[0] <= target_mv <= swing_mv[-1]:
        raise measure.MeasureError(f"target {target_mv:.1f} mV lies outside the replica's "
                                   f"{swing_mv[0]:.1f} to {swing_mv[-1]:.1f} mV")
    return float(np.interp(target_mv, swing_mv, current_ma))


def search_plan(lead_mv, grid_mv, moves, tail_mv=()):
    """Strobes of one comparator run: fixed overdrives, a successive approximation of the trip, then
    tail_mv around the trip found.

    The search starts at 0 mV and moves by grid_mv times 2**(moves - 1) down to grid_mv, so it
    closes on a trip within that range on a grid of grid_mv. Before the tail it moves by half a grid
    step more, onto the middle of the last bracket.
    """
    lead, tail = len(lead_mv), len(tail_mv)
    sizes = grid_mv * 2.0 ** np.arange(moves - 1, -1, -1)
    fixed = np.concatenate([lead_mv, np.zeros(moves + 1), tail_mv]).astype(float)
    move = np.concatenate([np.zeros(lead + 1), sizes, [grid_mv / 2] * bool(tail), np.zeros(max(tail - 1, 0))])
    search = np.zeros(fixed.size, dtype=bool)
    search[lead:lead + moves + 1] = True
    return {"fixed_mv": fixed, "move_mv": move, "search": search, "grid_mv": float(grid_mv)}


def above_trip(levels, chop):
    """Decisions that put the strobe's overdrive above the trip: 1 with chop 0, 0 with chop 1."""
    levels = np.asarray(levels)
    return levels == 1 if chop == 0 else levels == 0


def planned_overdrive(plan, levels, chop):
    """Overdrive (mV) that each strobe must see, the search moving away from each decision."""
    above = above_trip(levels, chop)
    if above.size != plan["fixed_mv"].size:
        raise measure.MeasureError(f"{above.size} decisions for a plan of {plan['fixed_mv'].size} strobes")
    search, found = 0.0, []
    for index, (fixed, move) in enumerate(zip(plan["fixed_mv"], plan["move_mv"])):
        if move:
            search += -move if above[index - 1] else move
        found.append(fixed + search)
    return np.array(found)


def search_trip(plan, overdrive_mv, levels, chop):
    """Trip (swing - target, mV) between the highest search level decided under it and the lowest
    decided over it, which must lie one grid step apart."""
    overdrive_mv = np.asarray(overdrive_mv, dtype=float)
    if overdrive_mv.size != plan["search"].size:
        raise measure.MeasureError(f"{overdrive_mv.size} levels for a plan of {plan['search'].size} strobes")
    level = overdrive_mv[plan["search"]]
    above = above_trip(levels, chop)[plan["search"]]
    if above.all() or not above.any():
        raise measure.MeasureError(f"chop {chop}: every search decision fell on one side, from "
                                   f"{level.min():.2f} to {level.max():.2f} mV")
    low, high = level[~above].max(), level[above].min()
    if abs(high - low - plan["grid_mv"]) > 1e-3:
        raise measure.MeasureError(f"chop {chop}: search brackets the trip between {low:.3f} and {high:.3f} mV, "
                                   f"not one {plan['grid_mv']} mV step")
    return float(0.5 * (low + high))


def search_deck(header, netlist, target_v, chop, plan, title, output, stepped_op=False, high_v=None):
    """The comparator alone with its reference hung from high_v (vdd if None), its drain level following
    plan and its own decisions."""
    count = plan["fixed_mv"].size
    fixed = ["0", f"{plan['fixed_mv'][0] * 1e-3:.7e}"]
    rate = ["0", "0"]
    for index in range(1, count):
        change = (index - 0.5) * STROBE_PERIOD + MOVE_AT
        before, after = plan["fixed_mv"][index - 1:index + 1] * 1e-3
        if after != before:
            fixed += [f"{change:.6e}", f"{before:.7e}", f"{change + EDGE:.6e}", f"{after:.7e}"]
        if plan["move_mv"][index]:
            height = plan["move_mv"][index] * 1e-3 / (0.995 * EDGE)
            rate += [f"{change:.7e}", "0", f"{change + EDGE / 200:.7e}", f"{height:.10e}",
                     f"{change + 199 * EDGE / 200:.7e}", f"{height:.10e}", f"{change + EDGE:.7e}", "0"]
    direction = "(1 - 2*u(v(out) - v(vdd)/2))" if chop == 0 else "(2*u(v(out) - v(vdd)/2) - 1)"
    stop = (count + 0.5) * STROBE_PERIOD
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 40u",
        "xdac iref 0 0 0 0 0 0 vdd ibias vdd 0 tail_dac",
        "vhigh high 0 {vdd}" if high_v is None else f"vhigh high 0 {high_v:.7f}",
        "xreference ref iref high 0 swing_reference",
        "* search level as the charge of a 1 F node, stepped in each move window away from the last decision",
        f"vfixed fixed 0 pwl({' '.join(fixed)})",
        f"vrate rate 0 pwl({' '.join(rate)})",
        "csearch search 0 1",
        "rsearch search 0 1e12",
        f"bsearch 0 search i = v(rate)*{direction}",
        f"bdrain drain_source 0 v = {target_v:.7f} - v(fixed) - v(search)",
        "rdrain drain_source drain {150*res_scale}",
        f"vstrobe strobe_source 0 pulse(0 {{vdd}} {STROBE_PERIOD / 2:.4e} {EDGE} {EDGE} {STROBE_PERIOD / 2 - EDGE:.4e} {STROBE_PERIOD:.4e})",
        "rstrobe strobe_source strobe 100",
        f"vchop chop 0 {{{chop}*vdd}}",
        "xcompare ref drain chop strobe out vdd 0 swing_comparator",
        "cout out 0 1f",
    ]
    if stepped_op:
        lines += ["* the output latch is bistable at the operating point, where some draws left a singular matrix",
                  ".option noopiter"]
    lines += [
        f".tran 1p {stop:.4e} 0 5p",
        ".control",
        "set num_threads=1",
        "run",
        "let overdrive = 1000*(v(fixed) + v(search))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output}.txt strobe out overdrive",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions(time, strobe, out, supply, count):
    """Level of out before each next strobe and its latency after each strobe edge that changed it."""
    edges = measure.crossings(time, strobe, supply / 2, "rise")
    if len(edges) < count:
        raise measure.MeasureError(f"comparator run shows {len(edges)} strobes, not {count}")
    edges = edges[:count]
    ends = np.append(edges[1:], time[-1])
    levels = np.array([np.interp(end - 5e-12, time, out) > supply / 2 for end in ends], dtype=int)
    changes = measure.crossings(time, out, supply / 2, "both")
    latency = []
    for index, edge in enumerate(edges):
        moved = changes[(changes > edge) & (changes < ends[index])]
        if len(moved):
            latency.append(moved[0] - edge)
    return levels, np.array(latency)


def expected(overdrive_mv, trip_mv, chop):
    """Decisions with the trip at trip_mv: chop 0 decides 1 above it, chop 1 below it."""
    above = np.asarray(overdrive_mv) > trip_mv
    return (above if chop == 0 else ~above).astype(int)


def search_run(header, netlist, folder, target_v, supply, chop, plan, name, stepped_op=False, high_v=None):
    """Decisions, the overdrive (mV) that each strobe saw and the latencies of one comparator run."""
    text = search_deck(header, netlist, target_v, chop, plan, "* swing comparator, search of its trip", name,
                       stepped_op, high_v)
    # at ff with high passives the first Newton pass of the operating point met a singular matrix at a
    # sink of the reference, which gmin stepping then resolved
    spice.run(folder, name, text, [f"{name}.txt"], judge=spice.recovered)
    wave = measure.read_wrdata(Path(folder) / f"{name}.txt", ["strobe", "out", "overdrive"])
    levels, latency = decisions(wave["time"], wave["strobe"], wave["out"], supply, plan["fixed_mv"].size)
    edges = measure.crossings(wave["time"], wave["strobe"], supply / 2, "rise")[:levels.size]
    overdrive = np.interp(edges, wave["time"], wave["overdrive"])
    planned = planned_overdrive(plan, levels, chop)
    if np.max(np.abs(overdrive - planned)) > SEARCH_TOLERANCE * plan["grid_mv"]:
        raise measure.MeasureError(f"chop {chop}: strobes saw {np.round(overdrive, 4)} mV where the plan and "
                                   f"the decisions give {np.round(planned, 4)} mV")
    return levels, planned, latency


def comparator(header, netlist, folder, target_v, supply, high_v=None):
    """Input-referred offset in the interface's sign and the slowest decision, from both chop states.

    Each chop state decides first at the latency overdrives around the target and then searches for
    its trip, in one run.
    """
    plan = search_plan(LATENCY_OVERDRIVES_MV, SEARCH_GRID_MV, SEARCH_MOVES)
    count = len(LATENCY_OVERDRIVES_MV)
    trips, latencies = {}, []
    for chop in (0, 1):
        levels, overdrive, latency = search_run(header, netlist, folder, target_v, supply, chop, plan,
                                                f"search_chop{chop}", high_v=high_v)
        # overdrive is swing - target; chop 1 swaps the inputs, so its decision follows the negative
        wanted = expected(overdrive[:count], 0.0, chop)
        if not np.array_equal(levels[:count], wanted):
            raise measure.MeasureError(f"chop {chop}: decisions {levels[:count]} at overdrives "
                                       f"{overdrive[:count]} mV, expected {wanted}")
        if len(latency) < count - 1:
            raise measure.MeasureError(f"chop {chop}: the output moved after {len(latency)} strobes only")
        trips[chop] = search_trip(plan, overdrive, levels, chop)
        latencies.append(latency.max())

    return {**offset_and_shift(trips[0], trips[1]), "latency_ns": float(max(latencies) * 1e9)}


def offset_and_shift(trip_chop0_mv, trip_chop1_mv):
    """Split the two trip points (swing - target, mV) into the chopped offset and a shift of the target.

    Chop 0 trips where swing - target + offset = 0 and chop 1 where target - swing + offset = 0. A part
    common to both, such as kickback into the reference's own impedance, moves the target instead.
    """
    return {"offset_mv": float(0.5 * (trip_chop1_mv - trip_chop0_mv)),
            "shift_mv": float(0.5 * (trip_chop0_mv + trip_chop1_mv))}


def step_deck(header, netlist, start, stop_code):
    codes = [f"t{bit}" for bit in range(6)]
    sources = []
    for bit in range(6):
        before, after = start >> bit & 1, stop_code >> bit & 1
        back = STEP_TIME + STEP_HOLD
        sources.append(f"vt{bit} t{bit}_source 0 pwl(0 {{{before}*vdd}} {STEP_TIME:.4e} {{{before}*vdd}} "
                       f"{STEP_TIME + EDGE:.4e} {{{after}*vdd}} {back:.4e} {{{after}*vdd}} "
                       f"{back + EDGE:.4e} {{{before}*vdd}})")
        sources.append(f"rt{bit} t{bit}_source t{bit} 100")
    stop = STEP_TIME + 2 * STEP_HOLD
    lines = [
        "* tail_code step to the replica level",
        f".include {header}",
        f".include {netlist}",
        f".include {FRONTEND}",
        *front_end_lines(codes),
        *sources,
        f".tran 2p {stop:.4e} 0 10p",
        ".control",
        "set num_threads=1",
        "run",
        "let swing = v(xfe.xreplica.ref) - v(xfe.xreplica.drain)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.txt swing xfe.ibias",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_tau(time, level, start, end):
    """Time constant of a step: the larger of the 63% time and a third of the 95% time after start."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside] - start, level[inside]
    initial, final = v[0], v[-1]
    if abs(final - initial) < 1e-4:
        raise measure.MeasureError(f"step moved the level by {abs(final - initial) * 1e3:.3f} mV only")
    progress = (v - initial) / (final - initial)
    last = progress[-len(progress) // 10:]
    if np.any(last < 0.99) or np.ptp(last) > SETTLED_DRIFT:
        raise measure.MeasureError("level has not settled by the end of the step")
    times = {}
    for fraction in (1 - np.exp(-1), 0.95):
        below = np.nonzero(progress < fraction)[0]
        times[fraction] = t[below[-1] + 1] if len(below) else 0.0
    return max(times[1 - np.exp(-1)], times[0.95] / 3)


def worst_tau(time, level):
    """The slower of the step up at STEP_TIME and the step back STEP_HOLD later."""
    up = settling_tau(time, level, STEP_TIME, STEP_TIME + STEP_HOLD)
    down = settling_tau(time, level, STEP_TIME + STEP_HOLD, STEP_TIME + 2 * STEP_HOLD)
    return max(up, down)


def step_tau(header, netlist, folder):
    spice.run(folder, "step", step_deck(header, netlist, *STEP_CODES), ["step.txt"])
    wave = measure.read_wrdata(Path(folder) / "step.txt", ["time", "swing", "xfe.ibias"])
    return worst_tau(wave["time"], wave["swing"]) * 1e9


def characterise(header, netlist, folder):
    """The swing part of the model parameters at the header's corner."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    supply = supply_of(header)
    report = spice.run(folder, "sweep", sweep_deck(header, netlist), judge=spice.recovered)
    sweep = parse_sweep(report, supply)
    target_mv = sweep["target_mv"]
    if not sweep["swing_mv"][0] <= target_mv <= sweep["swing_mv"][-1]:
        raise measure.MeasureError(f"target {target_mv:.1f} mV lies outside the replica's "
                                   f"{sweep['swing_mv'][0]:.1f} to {sweep['swing_mv'][-1]:.1f} mV")

    # the reference hangs from the off side's drain, held in the comparator run at its mean level
    compared = comparator(header, netlist, folder / "comparator", supply - target_mv * 1e-3, supply,
                          float(np.mean(sweep["off_drain_v"])))
    target_mv += compared["shift_mv"]
    return {
        "swing_mv": [float(value) for value in sweep["swing_mv"]],
        "target_mv": target_mv,
        "comparator": {"offset_mv": compared["offset_mv"], "latency_ns": compared["latency_ns"]},
        "tau_ns": step_tau(header, netlist, folder / "step"),
        "current_ma": [float(value) for value in sweep["current_ma"]],
        "aim_current_ma": aim_current(sweep["swing_mv"], sweep["current_ma"], target_mv),
    }


def supply_of(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{header} does not set vdd exactly once")
    return float(found[0])


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: python -m gialt.replica HEADER NETLIST FOLDER OUT.json")
    header, netlist, folder, out = arguments
    swing = characterise(header, netlist, folder)
    Path(out).write_text(json.dumps(swing, indent=1) + "\n")

    current = np.array(swing["current_ma"])
    figures = {
        "target_mv": swing["target_mv"],
        "aim_current_ma": swing["aim_current_ma"],
        "code_at_target": float(np.interp(swing["target_mv"], swing["swing_mv"], np.arange(TAIL_CODES))),
        "largest_step_pct": float(np.max(np.diff(current) / current[:-1]) * 100),
        "tau_ns": swing["tau_ns"],
        "offset_mv": abs(swing["comparator"]["offset_mv"]),
        "latency_ns": swing["comparator"]["latency_ns"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, OSError, ValueError) as failure:
        print(f"replica characterisation failed: {failure}", file=sys.stderr)
        sys.exit(1)
