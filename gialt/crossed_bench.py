"""Bench crossed: the swing chain, the corrector, the detector and the serialiser at one condition."""

import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from gialt import corrector, detector, driver, measure, spice
from gialt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MUX_DECK = ROOT / "benches/cml_mux.sp"
SERIALISER_DECK = ROOT / "benches/serialiser.sp"

MUX_FIGURES = ("cml_swing_v", "cml_tau_ps", "cml_kick_pct")
SERIALISER_FIGURES = ("setup_ps", "hold_ps", "pre_errors", "main_errors", "post_errors")

DUTIES = (0.45, 0.55)
CENTRE_CODE = 64
TOP_CODE = 2 ** corrector.BITS - 1
# the coarse grid holds both range ends and code 64, and these add one step of each line pair at both
# ends and on either side of code 64. A code read right after a jump of several codes has not settled
# as it does in a sweep of every code (63 after 56 read 0.036 ps low at ss with low passives), so 62
# and 124 lead in and their own steps are not read.
STEP_CODES = (1, 2, 62, 63, 65, 124, 125, 126)

# the serialiser deck runs at a 2 ps step limit in place of its own 1 ps, which took 62 to 65% of the
# CPU time and moved setup and hold by 0.12 ps or less at tt and at ss cold. A changed deck fails here
# until the step is checked again.
SERIALISER_STEP = (".tran 0.5p 5.5n 0 1p", ".tran 0.5p 5.5n 0 2p")

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# run environment

def environment(variables=os.environ):
    try:
        where = {"corner": variables["SIGNOFF_CORNER"],
                 "header": Path(variables["SIGNOFF_HEADER"]).resolve(),
                 "netlist": Path(variables["SIGNOFF_NETLIST"]).resolve(),
                 "folder": Path(variables["SIGNOFF_DIR"]).resolve(),
                 "res_scale": float(variables["SIGNOFF_RES_SCALE"]),
                 "cap_scale": float(variables["SIGNOFF_CAP_SCALE"])}
    except KeyError as missing:
        raise MeasureError(f"the bench runs under signoff, and {missing} is not set") from None
    except ValueError as error:
        raise MeasureError(f"a scale in the environment is not a number: {error}") from None
    return where


def header_scales(text, wanted):
    """res_scale and cap_scale as the header sets them, which must be the run's own values.

    Every deck of the bench takes its passives from the header, so a header that lost an `at`
    setting would run the corner's value with nothing to show for it.
    """
    scales = {}
    for name, value in wanted.items():
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"the header sets {name} {len(found)} times, not once")
        try:
            scales[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"the header sets {name} to {found[0]!r}") from None
        if not np.isclose(scales[name], value, rtol=0, atol=1e-9):
            raise MeasureError(f"the header sets {name} = {scales[name]:g}, the run asks for {value:g}")
    return scales


def own_deck(text, header, netlist):
    """A bench deck made to run on its own: the header and cells after its title line, includes made absolute."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise MeasureError("the deck has no title line")
    body = [re.sub(r"(?i)^(\.include\s+)(?![/\"'$])(\S+)", lambda found: found[1] + str(ROOT / found[2]), line)
            for line in lines[1:]]
    if not any(re.fullmatch(r"\s*set\s+num_threads\s*=\s*1\s*", line) for line in body):
        raise MeasureError("the deck does not set num_threads=1")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def printed(report):
    """Every "name = number" line of an ngspice log; a name printed twice with two values is an error."""
    figures = {}
    for line in report.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in figures and figures[name] != value:
            raise MeasureError(f"{name} printed as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def required(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(figures[name])]
    if bad:
        raise MeasureError(f"{source} printed {', '.join(bad)} as a value that is not finite")


# blocks

def mux_figures(header, netlist, folder):
    report = spice.run(folder, "cml_mux", own_deck(MUX_DECK.read_text(), header, netlist), judge=spice.recovered)
    figures = printed(report)
    return {f"mux_{name}": value for name, value in figures.items()}, figures


def driver_call(name):
    call = getattr(driver, name, None)
    if call is None:
        raise MeasureError(f"gialt.driver has no {name}")
    return call


def swing_chain(corner, header, netlist, folder):
    swing, codes = driver.trained(corner, header, netlist, folder / "training")
    tail_code = codes["tail_code"]
    figures = {"tail_code": tail_code, "aim_current_ma": swing["aim_current_ma"]}
    failures = []
    for name, part in (("tail_span", lambda: driver_call("tail_span")(swing)),
                       ("tail_code_margin", lambda: driver_call("code_margin")(tail_code)),
                       ("driver_off_side_pct", lambda: driver_call("off_side")(header, netlist, folder / "off_side",
                                                                               tail_code)),
                       ("launch_swing_vppd", lambda: driver.launch_swing_op(header, netlist, folder / "launch_swing",
                                                                            tail_code))):
        try:
            figures[name] = float(part())
        except (MeasureError, ValueError, TypeError, OSError, RuntimeError) as error:
            failures.append(f"{name}: {error}")
    return figures, failures


def curve_codes(step=corrector.COARSE_STEP):
    return sorted(set(corrector.coarse_codes(step)) | set(STEP_CODES))


def corrector_range(codes, errors):
    """Range from code 64 each way, the largest step between adjacent measured codes, and falling steps.

    A step is read where its lower code is the first of the run or itself follows a step of one code,
    as every code does in a sweep of every code.
    """
    codes, errors = list(codes), np.asarray(errors, dtype=float)
    if len(codes) != errors.size or codes != sorted(set(codes)):
        raise MeasureError("each measured code needs one error, in rising code order")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a measured error is not a finite number")
    for code in (0, CENTRE_CODE, TOP_CODE):
        if code not in codes:
            raise MeasureError(f"code {code} was not measured")
    error = dict(zip(codes, errors))
    steps = [error[code + 1] - error[code] for code in codes
             if code + 1 in error and (code == codes[0] or code - 1 in error)]
    if not steps:
        raise MeasureError("no step of one code follows another")
    coarse = np.diff(errors)
    return {"range_low_ps": float(error[CENTRE_CODE] - error[0]),
            "range_high_ps": float(error[TOP_CODE] - error[CENTRE_CODE]),
            "step_max_ps": float(max(steps)),
            "steps_read": len(steps),
            "falling_steps": int(np.count_nonzero(coarse < 0))}


def corrector_figures(header, netlist, folder, duty):
    tag = f"d{round(duty * 100):02d}"
    curve = corrector.curve(header, netlist, folder / f"curve_{tag}", duty, curve_codes(), allow_swallow=True)
    (folder / f"curve_{tag}.json").write_text(json.dumps(curve, indent=1) + "\n")
    figures = {f"dcc_{name}_{tag}": value for name, value in corrector_range(curve["codes"], curve["error_ps"]).items()}
    figures[f"dcc_error_c64_{tag}_ps"] = curve["error_ps"][curve["codes"].index(CENTRE_CODE)]
    return figures, curve


def pulse_figures(header, netlist, folder, duty):
    tag = f"d{round(duty * 100):02d}"
    sweep = corrector.phase_sweep(header, netlist, folder / f"phases_{tag}", duty)
    (folder / f"phases_{tag}.json").write_text(json.dumps(sweep, indent=1) + "\n")
    return {f"dcc_narrowest_phase_{tag}_ps": sweep["narrowest_phase_ps"],
            f"dcc_swallowed_codes_{tag}": len(sweep["swallowed_codes"])}, sweep


def swallowed_codes(curve, sweep):
    """Codes that lost a pulse in the curve or the phase sweep of one input duty, each counted once."""
    for result in (curve, sweep):
        if not isinstance(result.get("swallowed_codes"), list):
            raise MeasureError("a corrector run gives no list of swallowed codes")
    return len(set(curve["swallowed_codes"]) | set(sweep["swallowed_codes"]))


def corrector_worst(figures, tags):
    """The smallest range end and the largest step over the input duties, from the figures of each."""
    ends = [f"dcc_range_{side}_ps_{tag}" for tag in tags for side in ("low", "high")]
    steps = [f"dcc_step_max_ps_{tag}" for tag in tags]
    missing = [name for name in ends + steps if name not in figures]
    if not tags or missing:
        raise MeasureError(f"no corrector figure {', '.join(missing) or 'at any input duty'}")
    return {"dcc_range_ps": min(figures[name] for name in ends),
            "dcc_step_ps": max(figures[name] for name in steps)}


def wrong_decisions(wave, strobes=detector.CHOP_STROBES, expected=detector.CHOP_EXPECTED):
    """Decisions of the detector's step deck that differ from the step's sign, straight and swapped.

    A det_out that is at no logic level half a strobe period after its strobe counts as wrong.
    """
    t = wave["time"]
    vdd = detector.supply(wave)
    rises = measure.crossings(t, wave["v(strobe)"], vdd / 2, "rise")
    if rises.size != len(strobes):
        raise MeasureError(f"{rises.size} strobes in the step deck, not {len(strobes)}")
    held = np.interp(rises + detector.STROBE_HIGH, t, wave["v(det_out)"])
    decided = np.abs(held - vdd / 2) >= 0.4 * vdd
    outputs = (held > vdd / 2).astype(int)
    return int(np.count_nonzero(~decided | (outputs != np.asarray(expected))))


def detector_figures(header, netlist, folder):
    comparator = detector.comparator_offset(header, netlist, folder / "comparator")
    wave = detector.run_wave(folder / "step", "step", detector.step_deck(header, netlist), list(detector.STEP_VECTORS))
    tau = detector.step_tau(wave["time"], wave["v(clk_p_src)"] - wave["v(clk_n_src)"],
                            wave["v(xdetector.cmp_p)"] - wave["v(xdetector.cmp_n)"])
    return {"det_wrong_decisions": wrong_decisions(wave),
            "det_offset_mv": abs(comparator["offset_mv"]),
            "det_offset_signed_mv": comparator["offset_mv"],
            "det_tau_ns": tau * 1e9}


def with_step(text, step=SERIALISER_STEP):
    before, after = step
    if text.count(before) != 1:
        raise MeasureError(f"the deck holds no single '{before}', so its step limit has not been checked")
    return text.replace(before, after)


def serialiser_figures(header, netlist, folder):
    text = with_step(own_deck(SERIALISER_DECK.read_text(), header, netlist))
    report = spice.run(folder, "serialiser", text, judge=spice.recovered)
    figures = printed(report)
    required(figures, SERIALISER_FIGURES, "the serialiser deck")
    result = {f"ser_{name}": value for name, value in figures.items()}
    result["ser_crossing_margin_ps"] = crossing_margin(figures)
    result["ser_bit_errors"] = bit_errors(figures)
    return result


def crossing_margin(figures):
    setup, hold = figures["setup_ps"], figures["hold_ps"]
    return float(min(setup, hold))


def bit_errors(figures):
    counts = [figures[f"{tap}_errors"] for tap in ("pre", "main", "post")]
    if any(count < 0 or count != int(count) for count in counts):
        raise MeasureError(f"bit error counts {counts} are not whole numbers")
    return int(sum(counts))


# bench

class Clock:
    """CPU time of this process and its finished children, and wall time, for each part."""

    def __init__(self):
        self.times = {}

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        return cpu, time.monotonic()

    def part(self, name, work):
        cpu, wall = self.now()
        try:
            return work()
        finally:
            after_cpu, after_wall = self.now()
            self.times[name] = (after_cpu - cpu, after_wall - wall)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def run(where):
    folder = where["folder"]
    header, netlist = where["header"], where["netlist"]
    header_scales(header.read_text(), {"res_scale": where["res_scale"], "cap_scale": where["cap_scale"]})
    clock = Clock()
    figures, failures = {}, []

    def attempt(name, work):
        try:
            return clock.part(name, work)
        except (MeasureError, ValueError, KeyError, OSError, RuntimeError) as error:
            failures.append(f"{name}: {error}")
            return None

    # final muxes
    mux = attempt("cml_mux", lambda: mux_figures(header, netlist, folder / "cml_mux"))
    if mux:
        figures |= mux[0]
        try:
            required(mux[1], MUX_FIGURES, "the cml_mux deck")
        except MeasureError as error:
            failures.append(f"cml_mux: {error}")

    # tail_dac, driver and the swing loop
    chain = attempt("swing_chain", lambda: swing_chain(where["corner"], header, netlist, folder / "driver"))
    if chain:
        figures |= chain[0]
        failures += chain[1]

    # corrector range, step and pulses
    swallowed = []
    for duty in DUTIES:
        tag = f"d{round(duty * 100):02d}"
        curve = attempt(f"dcc_curve_{tag}", lambda: corrector_figures(header, netlist, folder / "corrector", duty))
        sweep = attempt(f"dcc_phases_{tag}", lambda: pulse_figures(header, netlist, folder / "corrector", duty))
        if curve:
            figures |= curve[0]
        if sweep:
            figures |= sweep[0]
        if curve and sweep:
            swallowed.append(swallowed_codes(curve[1], sweep[1]))
    if len(swallowed) == len(DUTIES):
        figures["dcc_swallowed_codes"] = sum(swallowed)
    try:
        figures |= corrector_worst(figures, [f"d{round(duty * 100):02d}" for duty in DUTIES])
    except MeasureError as error:
        failures.append(f"corrector: {error}")

    # duty detector
    figures |= attempt("detector", lambda: detector_figures(header, netlist, folder / "detector")) or {}

    # serialiser
    figures |= attempt("serialiser", lambda: serialiser_figures(header, netlist, folder / "serialiser")) or {}

    for name, (cpu, wall) in clock.times.items():
        figures[f"cpu_{name}_s"] = cpu
        figures[f"wall_{name}_s"] = wall
    total = Clock.now()
    figures["cpu_total_s"] = total[0]
    return figures, failures


def main():
    where = environment()
    where["folder"].mkdir(parents=True, exist_ok=True)
    figures, failures = run(where)
    show(figures)
    (where["folder"] / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    for failure in failures:
        print(f"crossed bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as failure:
        print(f"crossed bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
