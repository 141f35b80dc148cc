"""Bench swing_mismatch: launch swing after the chopped swing loop, over 20 seeds of threshold mismatch."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from gialt import driver, replica, spice, train
from gialt.measure import MeasureError
from gialt.netlist import NetlistError, code_of, instance_cell, statement_words, statements, subckt_blocks
from gialt.replica import expected
from model import plant

ROOT = Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "netlists/frontend.sp"

SEEDS = tuple(range(1, 21))
SIGMA_V = 0.015

# every device of these is drawn, down through every subcircuit that they instantiate
REPLICA_CELLS = ("replica", "swing_reference", "swing_comparator")
# the side taps hold no always-on units and have a cell of their own
DRIVER_TAPS = ("drv_tap", "drv_tap_side")
TAIL_UNIT = re.compile(r"^nunit_", re.I)
SWING_FLAGS = ("swing_range", "swing_timeout")

# Each seed sweeps the front end at these codes only. Mismatch sits downstream of ibias, which
# tail_dac sets alone, so a seed's curve is the corner's nominal curve times a ratio that moves
# slowly with the code; the ratio is interpolated between them.
SAMPLED_STEP = 9
SAMPLED_CODES = tuple(range(0, replica.TAIL_CODES, SAMPLED_STEP))

# Each chop state searches for its trip in nine decisions on a 0.25 mV grid, from 0 mV by 32 mV
# down to 0.25 mV, which reaches a trip within 63.75 mV, over thirteen times the offset sigma of the
# unit-array comparator (4.75 mV). Overdrives of 4 mV each way around the trip found follow.
SEARCH_GRID_MV = 0.25
SEARCH_MOVES = 8
LATENCY_OVERDRIVES_MV = (4.0, -4.0)

# netlist rewrite

def copy_cell(lines, blocks, source, name, chosen, descend, roots):
    """Body of subcircuit source renamed to name, with devices to draw marked.

    Returns the copy's lines, the further copies that it needs, and the drawn devices as
    (line index in the copy, path). An instance of a cell in roots keeps its name, and with descend
    every other instance gets a copy of its own, so no two instances share a drawn device.
    """
    if source not in blocks:
        raise NetlistError(f"no subcircuit {source} in the netlist")
    first, end = blocks[source]
    body = list(lines[first:end])
    header_code, header_comment = code_of(body[0])
    header = header_code.split()
    header[1] = name
    body[0] = " ".join(header) + header_comment

    drawn, extra = [], []
    for start, stop in statements(lines[first:end])[1:-1]:
        words = statement_words(body[start:stop])
        if not words:
            continue
        device = words[0]
        if device[0] in "Nn" and chosen(device):
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise NetlistError(f"{name}.{device} already sets delvtrand")
            drawn.append((start, f"{name}/{device}"))
        elif device[0] in "Xx" and descend:
            cell = instance_cell(words).lower()
            if cell in roots:
                continue
            copy = f"{name}_{device}".lower()
            if copy in blocks:
                raise NetlistError(f"copy name {copy} is taken")
            code, comment = code_of(body[start])
            # the cell is named on the instance's first line in every netlist here
            pattern = re.compile(rf"(?<=\s){re.escape(instance_cell(words))}(?=\s|$)")
            if len(pattern.findall(code)) != 1:
                raise NetlistError(f"instance {device} in {name} does not name {cell} once on its first line")
            body[start] = pattern.sub(copy, code) + comment
            inner, further, inner_drawn = copy_cell(lines, blocks, cell, copy, chosen, descend, roots)
            extra.append((copy, inner, inner_drawn))
            extra += further
    return body, extra, drawn


def draw_line(line, value):
    code, comment = code_of(line)
    return f"{code.rstrip()} delvtrand={value:.6e}{comment}"


def plan_cells(text, taps):
    """The netlist's lines and subcircuits, the rewritten replica cells {root: (lines, drawn)}, and the
    copies to add [(cell they follow, name, lines, drawn)], before any value is drawn.
    """
    lines = text.splitlines()
    blocks = subckt_blocks(lines)
    for cell in (*REPLICA_CELLS, *taps.values()):
        if cell not in blocks:
            raise NetlistError(f"no subcircuit {cell} in the netlist")

    replaced, added = {}, []
    for root in REPLICA_CELLS:
        body, extra, drawn = copy_cell(lines, blocks, root, root, lambda device: True, True, REPLICA_CELLS)
        replaced[root] = (body, drawn)
        added += [(root, name, inner, inner_drawn) for name, inner, inner_drawn in extra]
    for tap, cell in taps.items():
        body, _, drawn = copy_cell(lines, blocks, cell, tap_cell(tap), lambda device: bool(TAIL_UNIT.match(device)),
                                   False, ())
        added.append((cell, tap_cell(tap), body, drawn))
    names = [name for _, name, _, _ in added]
    if len(set(names)) != len(names):
        raise NetlistError("two copies share a name")

    # a replica cell keeps its name, so it must be placed once or its instances would share a draw
    bodies = [body for body, _ in replaced.values()] + [body for _, _, body, _ in added]
    for root in REPLICA_CELLS:
        uses = sum(1 for body in bodies for start, stop in statements(body)
                   if (words := statement_words(body[start:stop])) and words[0][0] in "Xx"
                   and instance_cell(words).lower() == root)
        if uses > 1:
            raise NetlistError(f"{root} is placed {uses} times inside the replica")
    return lines, blocks, replaced, added


def tap_cell(instance):
    return f"drv_tap_{instance.lower()}"


def driver_taps(frontend_text):
    """{instance: cell} of every driver tap in the front end, in order."""
    lines = frontend_text.splitlines()
    blocks = subckt_blocks(lines)
    if "frontend" not in blocks:
        raise NetlistError("no subcircuit frontend in the front-end netlist")
    first, end = blocks["frontend"]
    found = []
    for start, stop in statements(lines[first:end])[1:-1]:
        words = statement_words(lines[first + start:first + stop])
        if words and words[0][0] in "Xx" and instance_cell(words).lower() in DRIVER_TAPS:
            found.append((words[0], instance_cell(words).lower()))
    if not found:
        raise NetlistError("the front end holds no driver tap")
    if len({name.lower() for name, _ in found}) != len(found):
        raise NetlistError("two driver tap instances share a name")
    return dict(found)


def mismatch_cells(text, taps, seed, sigma=SIGMA_V):
    """Cells netlist with delvtrand on every drawn device, and the values {path: volts}."""
    lines, blocks, replaced, added = plan_cells(text, taps)
    paths = [path for _, drawn in replaced.values() for _, path in drawn]
    paths += [path for _, _, _, drawn in added for _, path in drawn]
    if len(set(paths)) != len(paths):
        raise NetlistError("a device is drawn twice")
    values = dict(zip(paths, np.random.default_rng(seed).normal(0.0, sigma, len(paths))))

    def drawn_body(body, drawn):
        body = list(body)
        for index, path in drawn:
            body[index] = draw_line(body[index], values[path])
        return body

    after = {}
    for parent, name, body, drawn in added:
        after.setdefault(parent, []).append(drawn_body(body, drawn))
    output, index = [], 0
    starts = {first: name for name, (first, _) in blocks.items()}
    while index < len(lines):
        name = starts.get(index)
        if name is None:
            output.append(lines[index])
            index += 1
            continue
        end = blocks[name][1]
        output += drawn_body(*replaced[name]) if name in replaced else lines[index:end]
        for body in after.get(name, []):
            output += ["", *body]
        index = end
    return "\n".join(output) + "\n", {path: float(value) for path, value in values.items()}


def mismatch_frontend(text, taps):
    """The front end with each drv_tap instance on its own copy."""
    lines = text.splitlines()
    blocks = subckt_blocks(lines)
    if "frontend" not in blocks:
        raise NetlistError("no subcircuit frontend in the front-end netlist")
    first, end = blocks["frontend"]
    done = set()
    for start, stop in statements(lines[first:end])[1:-1]:
        code, comment = code_of(lines[first + start])
        words = code.split()
        if not words or words[0] not in taps:
            continue
        pattern = re.compile(rf"(?<=\s){re.escape(taps[words[0]])}(?=\s|$)", re.I)
        if stop - start != 1 or len(pattern.findall(code)) != 1:
            raise NetlistError(f"instance {words[0]} does not name {taps[words[0]]} once on one line")
        lines[first + start] = pattern.sub(tap_cell(words[0]), code) + comment
        done.add(words[0])
    if done != set(taps):
        raise NetlistError(f"front end lacks {', '.join(sorted(set(taps) - done))}")
    return "\n".join(lines) + "\n"


def write_seed_netlists(cells_text, frontend_text, seed, folder):
    taps = driver_taps(frontend_text)
    cells, values = mismatch_cells(cells_text, taps, seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text(cells)
    (folder / "frontend.sp").write_text(mismatch_frontend(frontend_text, taps))
    (folder / "delvtrand.json").write_text(json.dumps({"seed": seed, "sigma_v": SIGMA_V, "values_v": values},
                                                      indent=1) + "\n")
    return folder / "cells.sp", folder / "frontend.sp", values


# replica curve

def scaled_curve(nominal, sampled, codes=SAMPLED_CODES):
    """The seed's curve over every code: the nominal curve times the ratio at the sampled codes, interpolated."""
    nominal, sampled = np.asarray(nominal, float), np.asarray(sampled, float)
    if nominal.shape != (replica.TAIL_CODES,) or sampled.shape != (len(codes),):
        raise MeasureError(f"curves of {nominal.size} and {sampled.size} points, not {replica.TAIL_CODES} and {len(codes)}")
    if np.any(nominal <= 0) or np.any(sampled <= 0):
        raise MeasureError("a curve holds a level that is not positive")
    ratio = sampled / nominal[list(codes)]
    return nominal * np.interp(np.arange(replica.TAIL_CODES), codes, ratio)


# comparator

def comparator_trip(header, netlist, folder, target_v, supply, chop, high_v=None):
    """Trip point of one chop state (swing - target, mV) and the slowest decision of its run (s)."""
    plan = replica.search_plan((), SEARCH_GRID_MV, SEARCH_MOVES, LATENCY_OVERDRIVES_MV)
    levels, overdrive, latency = replica.search_run(header, netlist, folder, target_v, supply, chop, plan,
                                                    f"search_chop{chop}", stepped_op=True, high_v=high_v)
    trip = replica.search_trip(plan, overdrive, levels, chop)
    count = len(LATENCY_OVERDRIVES_MV)
    if not np.array_equal(levels[-count:], expected(overdrive[-count:], trip, chop)):
        raise MeasureError(f"chop {chop}: decisions {levels[-count:]} at {np.round(overdrive[-count:], 2)} mV "
                           f"around a trip at {trip:.3f} mV")
    if latency.size < count - 1:
        raise MeasureError(f"chop {chop}: the output moved after {latency.size} strobes only")
    return trip, float(latency.max())


# one seed

def sampled_curve(header, cells, frontend, folder):
    report = spice.run(folder, "sweep", replica.sweep_deck(header, cells, frontend, SAMPLED_STEP), judge=spice.recovered)
    sampled = replica.parse_sweep(report, replica.supply_of(header), SAMPLED_CODES)
    return {"swing_mv": [float(value) for value in sampled["swing_mv"]],
            "current_ma": [float(value) for value in sampled["current_ma"]],
            "target_mv": sampled["target_mv"], "off_drain_v": float(np.mean(sampled["off_drain_v"]))}


def measure_seed(seed, header, cells_text, frontend_text, folder, supply):
    """Transistor runs of one seed: its replica at the sampled codes and its comparator in both chop states."""
    folder = Path(folder) / f"seed{seed:02d}"
    cells, frontend, values = write_seed_netlists(cells_text, frontend_text, seed, folder)
    sampled = sampled_curve(header, cells, frontend, folder / "sweep")

    trips, latencies = {}, []
    for chop in (0, 1):
        trips[chop], latency = comparator_trip(header, cells, folder / "comparator",
                                               supply - sampled["target_mv"] * 1e-3, supply, chop,
                                               sampled["off_drain_v"])
        latencies.append(latency)
    measured = {"seed": seed, "folder": str(folder), "cells": str(cells), "frontend": str(frontend),
                "devices": len(values), "sampled": sampled, "trips_mv": [trips[0], trips[1]],
                "latency_ns": max(latencies) * 1e9}
    (folder / "measured.json").write_text(json.dumps(measured, indent=1) + "\n")
    return measured


def seed_swing(measured, nominal):
    """Swing part of the model parameters of one seed, and whether its target lies on its curve."""
    sampled = measured["sampled"]
    swing_mv = scaled_curve(nominal["swing_mv"], sampled["swing_mv"])
    current_ma = scaled_curve(nominal["current_ma"], sampled["current_ma"])
    split = replica.offset_and_shift(*measured["trips_mv"])
    target_mv = sampled["target_mv"] + split["shift_mv"]
    swing = {"swing_mv": [float(value) for value in swing_mv],
             "target_mv": target_mv,
             "comparator": {"offset_mv": split["offset_mv"], "latency_ns": measured["latency_ns"]},
             "tau_ns": nominal["tau_ns"],
             "current_ma": [float(value) for value in current_ma]}
    inside = swing_mv[0] <= target_mv <= swing_mv[-1]
    # a target beyond the curve is left to the loop, which must flag it; the aim is then the end current
    swing["aim_current_ma"] = (replica.aim_current(swing_mv, current_ma, target_mv) if inside
                               else float(current_ma[0 if target_mv < swing_mv[0] else -1]))
    return swing, bool(inside)


def launch(header, cells, frontend, folder, tail_code):
    """driver.launch_swing on the seed's own front end."""
    swing = driver.launch_swing(header, cells, folder, tail_code, frontend=frontend)
    decks = sorted(Path(folder).rglob("*.sp"))
    if not decks:
        raise MeasureError(f"the launch swing left no deck in {folder}")
    for deck in decks:
        if f".include {Path(frontend)}" not in deck.read_text().splitlines():
            raise MeasureError(f"{deck} does not include the seed's front end {frontend}")
    return swing


def finish_seed(measured, corner, header, nominal):
    """The seed's loop closed on the model, then the driver at the code found."""
    folder = Path(measured["folder"])
    swing, inside = seed_swing(measured, nominal)
    params = plant.check({"corner": corner, "duty": driver.NEUTRAL_DUTY, "swing": swing})
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    result = train.train(params, folder / "train", preset="off")
    tail_code = result["tail_code"]
    if isinstance(tail_code, bool) or not isinstance(tail_code, int) or not 0 <= tail_code < replica.TAIL_CODES:
        raise MeasureError(f"seed {measured['seed']}: the logic wrote tail_code {tail_code!r}")

    record = {
        "seed": measured["seed"],
        "tail_code": tail_code,
        "done": int(result["done"]),
        "flags": {name: int(result["flags"][name]) for name in SWING_FLAGS},
        "launch_swing_vppd": launch(header, measured["cells"], measured["frontend"], folder / "launch", tail_code),
        "target_mv": swing["target_mv"],
        "target_inside_curve": inside,
        "offset_mv": swing["comparator"]["offset_mv"],
        "latency_ns": swing["comparator"]["latency_ns"],
        "aim_current_ma": swing["aim_current_ma"],
        "current_at_code_ma": swing["current_ma"][tail_code],
        "code_at_target": float(np.interp(swing["target_mv"], swing["swing_mv"], np.arange(replica.TAIL_CODES))),
        "devices": measured["devices"],
    }
    record |= error_split(record, nominal, swing["current_ma"])
    (folder / "result.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def error_split(record, nominal, current_ma):
    """The seed's launch current against nominal devices at the nominal code, split by cause (%).

    replica: the seed's replica, reference and comparator kickback move the code at the target;
    loop: the trained code against that code, the chopped comparator's residual and the code step;
    driver: the seed's own tail units against nominal ones at the trained code.
    """
    codes = np.arange(replica.TAIL_CODES)
    nominal_current = np.asarray(nominal["current_ma"])
    aimed = float(np.interp(nominal["target_mv"], nominal["swing_mv"], codes))
    at_aim = np.interp(aimed, codes, nominal_current)
    at_target = np.interp(record["code_at_target"], codes, nominal_current)
    trained = nominal_current[record["tail_code"]]
    return {"nominal_code_at_target": aimed,
            "replica_error_pct": float((at_target / at_aim - 1) * 100),
            "loop_error_pct": float((trained / at_target - 1) * 100),
            "driver_error_pct": float((current_ma[record["tail_code"]] / trained - 1) * 100)}


def run_nominal(header, netlist, folder):
    """The corner's nominal curve and path time constant, which every seed's model takes from here."""
    folder = Path(folder)
    report = spice.run(folder, "sweep", replica.sweep_deck(header, netlist), judge=spice.recovered)
    sweep = replica.parse_sweep(report, replica.supply_of(header))
    tau_ns = replica.step_tau(header, netlist, folder / "step")
    nominal = {"swing_mv": [float(value) for value in sweep["swing_mv"]],
               "current_ma": [float(value) for value in sweep["current_ma"]],
               "target_mv": sweep["target_mv"], "tau_ns": tau_ns}

    # reference figure: nominal devices at the code nearest the target, no loop
    code = int(round(np.interp(nominal["target_mv"], sweep["swing_mv"], np.arange(replica.TAIL_CODES))))
    nominal["code_at_target"] = code
    nominal["launch_swing_vppd"] = driver.launch_swing(header, netlist, folder / "launch", code)
    (folder / "nominal.json").write_text(json.dumps(nominal, indent=1) + "\n")
    return nominal


# figures

def worst_seed(records):
    """The record of the seed with the lowest launch swing."""
    if not records:
        raise MeasureError("no seed records")
    swings = [record["launch_swing_vppd"] for record in records]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) for value in swings):
        raise MeasureError(f"launch swings {swings} hold a value that is not a finite number")
    return records[int(np.argmin(swings))]


def summary(records, nominal):
    if len(records) < 2:
        raise MeasureError(f"{len(records)} seed records give no spread")
    worst = worst_seed(records)
    swings = np.array([record["launch_swing_vppd"] for record in records])
    codes = [record["tail_code"] for record in records]
    flagged = [record["seed"] for record in records if any(record["flags"].values()) or not record["done"]]
    offsets = np.array([record["offset_mv"] for record in records])
    clean = [record for record in records if record["seed"] not in flagged]
    # printed only where a seed trained clean, since an empty pick has no value
    unflagged = {"launch_swing_min_unflagged_vppd": worst_seed(clean)["launch_swing_vppd"]} if clean else {}
    return {
        "launch_swing_min_vppd": worst["launch_swing_vppd"],
        **unflagged,
        "launch_swing_nominal_vppd": nominal["launch_swing_vppd"],
        "launch_swing_mean_vppd": float(swings.mean()),
        "launch_swing_sigma_pct": float(swings.std(ddof=1) / swings.mean() * 100),
        "worst_seed": worst["seed"],
        "worst_tail_code": worst["tail_code"],
        "tail_code_min": min(codes),
        "tail_code_max": max(codes),
        "swing_flags": len(flagged),
        "comparator_offset_max_mv": float(np.abs(offsets).max()),
        "comparator_offset_sigma_mv": float(offsets.std(ddof=1)),
        **{f"worst_{cause}_error_pct": worst[f"{cause}_error_pct"] for cause in ("replica", "loop", "driver")},
        "seeds": len(records),
    }, flagged


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.swing_mismatch")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, while designing")
    options = parser.parse_args(arguments)
    if not 2 <= options.seeds <= len(SEEDS):
        raise MeasureError(f"--seeds must be 2 to {len(SEEDS)}, not {options.seeds}")
    seeds = SEEDS[:options.seeds]

    where = driver.corner_environment()
    folder, header, netlist = where["folder"], where["header"], where["netlist"]
    folder.mkdir(parents=True, exist_ok=True)
    supply = replica.supply_of(header)
    cells_text, frontend_text = netlist.read_text(), FRONTEND.read_text()

    # one simulation at a time, since signoff counts the bench as one core
    nominal = run_nominal(header, netlist, folder / "nominal")
    records = []
    for seed in seeds:
        measured = measure_seed(seed, header, cells_text, frontend_text, folder, supply)
        records.append(finish_seed(measured, where["corner"], header, nominal))

    (folder / "seeds.json").write_text(json.dumps(records, indent=1) + "\n")
    figures, flagged = summary(records, nominal)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if flagged:
        print(f"seeds {flagged} ended with a swing flag", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, train.SimulationError, KeyError, ValueError, OSError, RuntimeError) as failure:
        print(f"swing_mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
