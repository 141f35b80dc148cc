"""Duty detector offset over fixed mismatch seeds, before and after the logic's chopped trim."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from gialt import corrector, dcc_bench, detector, spice, train
from gialt.measure import MeasureError
from model.plant import DCC_CODES, check

SEEDS = tuple(range(1, 21))
SIGMA_V = 0.015
DETECTOR = "duty_det"
DUTIES = (0.45, 0.55)
DETECTOR_DUTY = 0.55
BITS = corrector.BITS

# netlist rewrite

def _statements(lines):
    """Logical statements of a SPICE text as lists of physical line indices, '+' lines joined to theirs."""
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            statements.append([index])
    return statements


def _words(lines, indices):
    text = " ".join(lines[k].strip().lstrip("+") for k in indices)
    return re.split(r"\s\$|;", text, maxsplit=1)[0].split()


def subcircuits(text):
    """Each subcircuit's device statements and the subcircuits that it instantiates, with the top level as ''."""
    lines = text.splitlines()
    blocks = {"": {"devices": [], "children": []}}
    current = ""
    for indices in _statements(lines):
        words = _words(lines, indices)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise MeasureError(f"subcircuit {words[1]} is defined inside {current}")
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            current = words[1].lower()
            if current in blocks:
                raise MeasureError(f"subcircuit {current} is defined twice")
            blocks[current] = {"devices": [], "children": []}
        elif head == ".ends":
            if not current:
                raise MeasureError(".ends outside a subcircuit")
            current = ""
        elif head[0] == "n":
            blocks[current]["devices"].append((words[0], indices))
        elif head[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise MeasureError(f"instance {words[0]} names no subcircuit")
            blocks[current]["children"].append(names[-1].lower())
    if current:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return blocks


def detector_devices(text, top=DETECTOR):
    """(subcircuit, device) of every device of top and of each subcircuit that only top's tree instantiates."""
    blocks = subcircuits(text)
    if top not in blocks:
        raise MeasureError(f"the netlist holds no {top} subcircuit")

    tree, pending = [top], [top]
    while pending:
        for child in blocks[pending.pop()]["children"]:
            if child not in blocks:
                raise MeasureError(f"{top} uses subcircuit {child}, which the netlist does not define")
            if child not in tree:
                tree.append(child)
                pending.append(child)

    # a subcircuit that anything outside the tree also uses keeps its nominal devices
    users = {name: [] for name in tree}
    for name, block in blocks.items():
        for child in block["children"]:
            if child in users:
                users[child].append(name)
    own = set(tree)
    while True:
        shared = {name for name in own - {top} if any(user not in own for user in users[name])}
        if not shared:
            break
        own -= shared

    devices = []
    for name in tree:
        if name not in own:
            continue
        if name != top and len(users[name]) != 1:
            raise MeasureError(f"{name} is instantiated {len(users[name])} times inside {top}; "
                               "its devices could not take values of their own")
        devices += [(name, device) for device, _ in blocks[name]["devices"]]
    if not devices:
        raise MeasureError(f"{top} holds no device")
    return devices


def draw(seed, count, sigma=SIGMA_V):
    """Threshold offsets (V) of count devices for one seed."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def with_mismatch(text, values):
    """The netlist with delvtrand added to each device named in values, a dict of (subcircuit, device) to volts."""
    lines = text.splitlines()
    blocks = subcircuits(text)
    remaining = dict(values)
    for name, block in blocks.items():
        for device, indices in block["devices"]:
            key = (name, device)
            if key not in remaining:
                continue
            if "delvtrand" in " ".join(lines[k] for k in indices).lower():
                raise MeasureError(f"{name}.{device} already carries delvtrand")
            last = indices[-1]
            found = re.search(r"\s\$|;", lines[last])
            body, comment = (lines[last][:found.start()], lines[last][found.start():]) if found else (lines[last], "")
            lines[last] = f"{body.rstrip()} delvtrand={remaining.pop(key):.6e}{comment}"
    if remaining:
        missing = ", ".join(f"{name}.{device}" for name, device in remaining)
        raise MeasureError(f"no device line for {missing}")
    return "\n".join(lines) + "\n"


# seed deck: the detector alone on dc inputs through the clock buffer's output resistance, so that the
# operating point puts the averages on their settled level; each transient strobes once, and the control
# block bisects for the trip point in each chop state
# the straight bracket is wider than the corrector's reach at the averages (about 15 ps at 11 mV/ps),
# and eleven halvings leave 0.25 mV; the swapped trip point lies within twice the chopped offset of
# minus the straight one, so its bracket is that point within 16 mV, halved seven times on the same grid;
# the bracket's ends are never tried, and a search that never turns fails as outside it
BRACKET_V = 0.256
SEARCH_STEPS = 11
SWAP_BRACKET_V = 0.016
SWAP_STEPS = 7
STROBE_AT = 0.2e-9
DECISION_AT = 0.45e-9
SEED_STOP = 0.46e-9
SEED_STEP = "2p"


def _bisection(state, bracket, steps):
    """Control lines that set the bracket and bisect it steps times."""
    lines = [
        f"let value = {state} * $supply",
        "alter vchop dc = $&value",
        *bracket,
        f"repeat {steps}",
        "  let value = ($low + $high) / 2",
        '  set probe = "$&value"',
        "  let value = $supply / 2 + $probe / 2",
        "  alter vclk_p dc = $&value",
        "  let value = $supply / 2 - $probe / 2",
        "  alter vclk_n dc = $&value",
        f"  tran 1p {SEED_STOP:.4e} 0 {SEED_STEP}",
        f"  meas tran mean_p find v(xdetector.avg_p) at={STROBE_AT:.4e}",
        f"  meas tran mean_n find v(xdetector.avg_n) at={STROBE_AT:.4e}",
        f"  meas tran held find v(det_out) at={DECISION_AT:.4e}",
        f"  echo trial {state} $probe $&mean_p $&mean_n $&held",
        "",
        "  * straight, det_out high means the difference is above the trip point; swapped, below it",
        "  let value = held gt $supply / 2",
        *(["  let value = 1 - value"] if state else []),
        "  if value",
        "    set high = $probe",
        "  else",
        "    set low = $probe",
        "  end",
        "  destroy all",
        "end",
    ]
    return lines


def seed_deck(header, netlist, bracket=BRACKET_V, steps=SEARCH_STEPS, swap_bracket=SWAP_BRACKET_V,
              swap_steps=SWAP_STEPS):
    high = detector.STROBE_HIGH - detector.EDGE
    source = detector.SOURCE_RESISTANCE
    lines = [
        "* duty detector under mismatch, trip point straight and swapped by bisection",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply vdd 0 {vdd}",
        "vclk_p clk_p_src 0 dc {vdd/2}",
        "vclk_n clk_n_src 0 dc {vdd/2}",
        f"rclk_p clk_p_src clk_p {source}",
        f"rclk_n clk_n_src clk_n {source}",
        f"vstrobe strobe_src 0 pulse(0 {{vdd}} {STROBE_AT:.4e} {detector.EDGE:.4e} {detector.EDGE:.4e} {high:.4e} 1)",
        f"rstrobe strobe_src strobe {source}",
        "vchop chop_src 0 dc 0",
        f"rchop chop_src chop {source}",
        "xdetector clk_p clk_n chop strobe det_out vdd 0 duty_det",
        "cdet_out det_out 0 1f",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let value = v(vdd)",
        'set supply = "$&value"',
        "echo supply $supply",
        "destroy all",
        "",
        "* straight over the whole bracket",
        *_bisection(0, [f"set low = {-bracket}", f"set high = {bracket}"], steps),
        "",
        "* swapped about minus the straight bracket's low end",
        *_bisection(1, [f"let value = -($low) + {swap_bracket}",
                        'set high = "$&value"',
                        f"let value = -($low) - {swap_bracket}",
                        'set low = "$&value"'], swap_steps),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_trials(log, steps=SEARCH_STEPS, swap_steps=SWAP_STEPS):
    """Supply (V) and each trial's chop state, averages' difference (mV) and det_out (V) from a seed log."""
    supplies = re.findall(r"(?m)^supply\s+(\S+)\s*$", log)
    if len(supplies) != 1:
        raise MeasureError(f"{len(supplies)} supply lines in the seed log, not one")
    trials = []
    for line in re.findall(r"(?m)^trial\s.*$", log):
        words = line.split()
        try:
            state, _, mean_p, mean_n, held = int(words[1]), *(float(word) for word in words[2:6])
        except (ValueError, IndexError):
            raise MeasureError(f"garbled trial line {line!r}") from None
        if len(words) != 6 or state not in (0, 1):
            raise MeasureError(f"garbled trial line {line!r}")
        trials.append((state, (mean_p - mean_n) * 1e3, held))
    try:
        supply = float(supplies[0])
    except ValueError:
        raise MeasureError(f"supply {supplies[0]!r} is not a number") from None
    if not supply > 0:
        raise MeasureError(f"supply {supply} V is not positive")
    expected = [0] * steps + [1] * swap_steps
    if [state for state, _, _ in trials] != expected:
        raise MeasureError(f"{len(trials)} trials in the seed log, not {steps} straight and then {swap_steps} swapped")
    return supply, trials


def trip_point(trials, state, supply):
    """Averages' difference (mV) at which det_out changes in one chop state, between its nearest trials."""
    rising = state == 0
    below, above = [], []
    for trial_state, difference, held in trials:
        if trial_state != state:
            continue
        if abs(held - supply / 2) < 0.4 * supply:
            raise MeasureError(f"det_out is {held:.3g} V after a strobe, not a logic level")
        (above if (held > supply / 2) == rising else below).append(difference)
    if len(below) + len(above) < 3:
        raise MeasureError(f"{len(below) + len(above)} trials in chop state {state}")
    if not below or not above:
        raise MeasureError(f"the trip point in chop state {state} lies outside the bracket, "
                           f"every trial being {'above' if above else 'below'} it")
    if max(below) >= min(above):
        raise MeasureError(f"det_out does not change once with the input in chop state {state}")
    return (max(below) + min(above)) / 2


def seed_offsets(trials, supply):
    """Offset (mV) in each chop state in the sense of the logic's model, and its common and chopped parts.

    Straight, det_out = 1 when x + offset > 0, so the offset is minus the trip point; swapped,
    det_out = 1 when -x + offset > 0, so it is the trip point itself. The part that differs between
    the states is inverted by the chop like the averages' own ripple, so the model carries it there.
    """
    straight = -trip_point(trials, 0, supply)
    swapped = trip_point(trials, 1, supply)
    return {"straight_mv": straight, "swapped_mv": swapped,
            "offset_mv": (straight + swapped) / 2, "chopped_mv": (straight - swapped) / 2}


def run_deck(folder, name, text):
    """As spice.run, with a singular matrix that stepping resolved taken as sound."""
    return spice.run(folder, name, text, judge=spice.recovered)


def run_seed(header, netlist_text, devices, seed, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = dict(zip(devices, draw(seed, len(devices))))
    (folder / "delvtrand.json").write_text(json.dumps(
        {"seed": seed, "sigma_mv": SIGMA_V * 1e3,
         "delvtrand_mv": {f"{name}.{device}": round(value * 1e3, 6) for (name, device), value in values.items()}},
        indent=1) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(with_mismatch(netlist_text, values))
    log = run_deck(folder, "seed", seed_deck(header, netlist))
    supply, trials = read_trials(log)
    offsets = seed_offsets(trials, supply)
    (folder / "offsets.json").write_text(json.dumps(offsets, indent=1) + "\n")
    return offsets


# figures

def duty_referred_ps(offset_mv, gain_mv_per_ps):
    """An offset at the averages (mV) as the duty error of clk_p (ps) that would balance it."""
    if not gain_mv_per_ps > 0:
        raise MeasureError(f"detector gain {gain_mv_per_ps!r} mV/ps is not positive")
    return offset_mv / gain_mv_per_ps


def worst(values):
    """(key, value) of the largest magnitude in a dict; the first such key on a tie."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def end_code_states(trace, bits=BITS, top=DCC_CODES - 1):
    """Chop states in which the duty loop's dither, after the bits of its search, touches code 0 or the top code."""
    states = set()
    for chop in (0, 1):
        codes = [entry["code"] for entry in trace if entry.get("loop") == "duty" and entry.get("chop") == chop]
        if len(codes) <= bits:
            raise MeasureError(f"the duty loop made {len(codes)} decisions in chop state {chop}, "
                               f"no more than its {bits}-bit search")
        if any(code in (0, top) for code in codes[bits:]):
            states.add(chop)
    return sorted(states)


# nominal blocks

def seed_detector(figures, offsets):
    """Nominal detector figures with one seed's common offset as the offset and its chopped part in the ripple."""
    figures = dict(figures)
    figures["offset_mv"] = offsets["offset_mv"]
    figures["ripple_mv"] = figures["ripple_mv"] + offsets["chopped_mv"]
    return figures


def seed_params(nominal, offsets):
    params = json.loads(json.dumps(nominal))
    params["duty"]["detector"] = seed_detector(params["duty"]["detector"], offsets)
    return check(params)


def seed_levels(figures, offsets):
    """Rest points (ps) of the nominal loop and of the loop with each seed's offsets."""
    levels = corrector.rest_points(figures)
    for seed in sorted(offsets):
        levels += corrector.rest_points(seed_detector(figures, offsets[seed]))
    return levels


def trained(params, folder, sweep):
    """dcc_code, its duty error on the nominal curve (ps), and the end-code and flag findings of one training."""
    result = train.train(params, folder)
    code = dcc_bench.checked_training(result, sweep, params["duty"]["detector"])
    flags = [name for name in dcc_bench.DUTY_FLAGS if result["flags"][name]]
    ends = end_code_states(result["trace"]) if not flags else []
    return {"dcc_code": code, "error_ps": params["duty"]["error_ps"][code], "flags": flags, "end_code_states": ends}


def simulate(header, netlist, folder, corner):
    """Every seed's offsets, the nominal detector, and at each input duty a short curve reaching every seed's rest."""
    netlist_text = Path(netlist).read_text()
    devices = detector_devices(netlist_text)
    offsets = {seed: run_seed(header, netlist_text, devices, seed, folder / "seeds" / f"seed{seed:02d}")
               for seed in SEEDS}
    (folder / "offsets.json").write_text(json.dumps({str(seed): offsets[seed] for seed in SEEDS}, indent=1) + "\n")

    # the detector sees the corrected clock, within a few ps of 50% whatever the input duty, so it is
    # measured once, at the code nearest zero error of one input duty
    duty = DETECTOR_DUTY
    first = corrector.short_curve(header, netlist, folder / f"duty{duty}" / "curve", duty, allow_swallow=True)
    nearest = min(first["measured_codes"], key=lambda code: abs(first["error_ps"][code]))
    figures = detector.characterise(header, netlist, folder / "detector", duty, nearest)
    (folder / "detector.json").write_text(json.dumps({"input_duty": duty, "code": nearest, **figures}, indent=1) + "\n")

    nominal, curves = {}, {}
    for duty in DUTIES:
        earlier = first if duty == DETECTOR_DUTY else None
        levels = seed_levels(figures, offsets) + ([] if earlier else [0.0])
        curves[duty] = corrector.short_curve(header, netlist, folder / f"duty{duty}" / "curve", duty, levels,
                                             allow_swallow=True, earlier=earlier)
        nominal[duty] = dcc_bench.params_for(corner, duty, curves[duty], figures)
    (folder / "nominal.json").write_text(json.dumps(nominal, indent=1) + "\n")
    (folder / "curves.json").write_text(json.dumps(curves, indent=1) + "\n")
    return nominal, offsets, curves


def close_loops(nominal, offsets, curves, folder):
    """Each seed's trained code at each input duty, and the loop with no offset at all for reference."""
    runs = {(duty, 0): nominal[duty] for duty in DUTIES}
    runs.update({(duty, seed): seed_params(nominal[duty], offsets[seed]) for duty in DUTIES for seed in SEEDS})
    results = {key: trained(params, folder / "train" / f"duty{key[0]}_seed{key[1]:02d}", curves[key[0]])
               for key, params in runs.items()}
    (folder / "trained.json").write_text(json.dumps(
        {f"{duty} {seed}": result for (duty, seed), result in results.items()}, indent=1) + "\n")
    return results


def figures_of(nominal, offsets, results):
    before = {(duty, seed): duty_referred_ps(offsets[seed]["offset_mv"], nominal[duty]["duty"]["detector"]["gain_mv_per_ps"])
              for duty in DUTIES for seed in SEEDS}
    after = {(duty, seed): results[duty, seed]["error_ps"] for duty in DUTIES for seed in SEEDS}
    flagged = [key for key in after if results[key]["flags"] or results[key]["end_code_states"]]
    worst_before, before_ps = worst(before)
    worst_after, after_ps = worst(after)
    common = np.array([offsets[seed]["offset_mv"] for seed in SEEDS])
    _, chopped = worst({seed: offsets[seed]["chopped_mv"] for seed in SEEDS})
    _, nominal_error = worst({duty: results[duty, 0]["error_ps"] for duty in DUTIES})
    return {
        "offset_before_trim_ps": abs(before_ps),
        "offset_after_trim_ps": abs(after_ps),
        "end_code_flags": len(flagged),
        "offset_mean_mv": float(common.mean()),
        "offset_sigma_mv": float(common.std(ddof=1)),
        "offset_worst_mv": float(np.max(np.abs(common))),
        "chopped_offset_worst_mv": abs(chopped),
        "worst_seed_before": worst_before[1],
        "worst_seed_after": worst_after[1],
        "worst_duty_after": worst_after[0],
        "after_trim_no_offset_ps": abs(nominal_error),
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.dcc_mismatch")
    parser.parse_args(arguments)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    nominal, offsets, curves = simulate(header, netlist, folder, corner)
    results = close_loops(nominal, offsets, curves, folder)
    figures = figures_of(nominal, offsets, results)
    times = os.times()
    figures["cpu_minutes"] = (times.user + times.system + times.children_user + times.children_system) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, train.SimulationError, KeyError, ValueError, OSError) as failure:
        print(f"dcc_mismatch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
