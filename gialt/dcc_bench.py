"""Locked duty loop: the logic trains on the corner's corrector and detector, then the code found is simulated."""

import json
import os
import sys
from pathlib import Path

from gialt import corrector, detector, train
from gialt.measure import MeasureError

DETECTOR_KEYS = ("gain_mv_per_ps", "offset_mv", "tau_ns", "latency_ns", "ripple_mv")
DUTY_FLAGS = ("dcc_timeout", "dcc_range")

# each run sweeps the extreme input duty on its own side, so the 0.45 and 0.55 runs of the row
# together cover 35% and 65% at the cost of one extra sweep each
EXTREMES = {"low": 0.35, "high": 0.65}

# The swing step has to finish for the sequencer to raise done, and nothing of it is read here:
# a tail curve in 1.5% steps about 8 mA and a replica level of I times 50 ohm.
SWING = {
    "swing_mv": [50 * 8.0 * 1.015 ** (code - 32) for code in range(64)],
    "target_mv": 400.0,
    "comparator": {"offset_mv": 0.0, "latency_ns": 0.1},
    "tau_ns": 2.0,
    "current_ma": [8.0 * 1.015 ** (code - 32) for code in range(64)],
    "aim_current_ma": 8.0,
}


def input_duty(environment):
    text = environment.get("SIGNOFF_CLK_DUTY")
    if text is None:
        raise MeasureError("SIGNOFF_CLK_DUTY is not set; the duty_error row gives clk_duty")
    try:
        duty = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CLK_DUTY is {text!r}, not a number") from None
    if not 0.4 <= duty <= 0.6:
        raise MeasureError(f"input duty {duty} lies outside 0.4 to 0.6")
    return duty


def params_for(corner, duty, sweep, figures):
    if sweep["codes"] != list(range(128)) or len(sweep["error_ps"]) != 128:
        raise MeasureError("the corrector sweep does not hold every code from 0 to 127 in order")
    return {
        "corner": corner,
        "duty": {
            "input_duty": duty,
            "error_ps": [float(error) for error in sweep["error_ps"]],
            "narrowest_phase_ps": float(sweep["narrowest_phase_ps"]),
            "detector": {key: float(figures[key]) for key in DETECTOR_KEYS},
        },
        "swing": SWING,
    }


def short_params(header, netlist, folder, corner, duty):
    """Short corrector curve and detector figures at the input duty, the curve's fine pass reaching the detector's rest."""
    # the detector is measured at the code nearest zero error, which the first fine pass, about zero, holds
    sweep = corrector.short_curve(header, netlist, folder / "curve", duty, allow_swallow=True)
    nearest = min(sweep["measured_codes"], key=lambda code: abs(sweep["error_ps"][code]))
    figures = detector.characterise(header, netlist, folder / "detector", duty, nearest)
    sweep = corrector.short_curve(header, netlist, folder / "curve", duty, corrector.rest_points(figures),
                                  allow_swallow=True, earlier=sweep)
    (folder / "curve.json").write_text(json.dumps(sweep, indent=1) + "\n")
    return sweep, figures, params_for(corner, duty, sweep, figures)


def checked_training(result, sweep, figures):
    """dcc_code of a training, which fails where it rests on a code that the short curve only interpolated."""
    code = result["dcc_code"]
    if not isinstance(code, int) or not 0 <= code < 128:
        raise MeasureError(f"the logic wrote dcc_code {code!r}")
    unsafe = corrector.unsafe_codes(result["trace"], code, sweep, figures)
    if unsafe:
        raise MeasureError(f"the duty loop wrote or decided near codes {unsafe}, which the short curve interpolated")
    return code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    duty = input_duty(os.environ)

    # a swallowed pulse gives a narrowest phase of zero, which fails its row, and the loop is still trained
    sweep, figures, params = short_params(header, netlist, folder, corner, duty)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    result = train.train(params, folder / "train")
    code = checked_training(result, sweep, figures)
    error = detector.duty_error(header, netlist, folder / "found", duty, code) * 1e12
    flagged = [name for name in DUTY_FLAGS if result["flags"][name]]
    report = {
        "duty_error_ps": abs(error),
        "duty_error_signed_ps": error,
        "model_error_ps": params["duty"]["error_ps"][code],
        "dcc_code": code,
        "duty_flags": len(flagged),
        **{key: figures[key] for key in DETECTOR_KEYS},
        "measured_codes_input": len(sweep["measured_codes"]),
        "narrowest_phase_input_ps": sweep["narrowest_phase_ps"],
        "swallowed_codes_input": len(sweep["swallowed_codes"]),
    }
    show(report)

    # a flagged loop still prints its figures, so that its duty error is judged like any other
    if flagged:
        print(f"the duty loop ended flagged: {', '.join(flagged)}", file=sys.stderr)

    extreme = EXTREMES["low" if duty < 0.5 else "high"]
    narrowest = corrector.phase_sweep(header, netlist, folder / "extreme", extreme)
    (folder / "extreme.json").write_text(json.dumps(narrowest, indent=1) + "\n")
    show({"narrowest_phase_ps": narrowest["narrowest_phase_ps"], "swallowed_codes": len(narrowest["swallowed_codes"]),
          "extreme_duty": extreme})


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, train.SimulationError, KeyError, ValueError, OSError) as failure:
        print(f"dcc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
