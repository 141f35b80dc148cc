"""Benches model and lane: block figures, training on the model, model eye, and the transistor lane."""

import argparse
import json
import os
import sys
from pathlib import Path

from gialt import corrector, dcc_bench, detector, lane, replica, train
from gialt.measure import MeasureError
from model import ami, link, plant

LANE_DUTY = 0.5
LONG_CORNERS = ("tt",)
FLAGS_THAT_STOP = ("dcc_timeout", "dcc_range", "swing_timeout", "swing_range", "illegal_write")


def corner_environment():
    try:
        return {"corner": os.environ["SIGNOFF_CORNER"],
                "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ.get("SIGNOFF_DIR", "build/bench")).resolve(),
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "res_scale": float(os.environ["SIGNOFF_RES_SCALE"])}
    except KeyError as missing:
        raise MeasureError(f"the bench runs under signoff, and {missing} is not set") from None


def block_params(corner, header, netlist, folder, duty=LANE_DUTY):
    """Model parameters of the corner, from the corrector, detector and replica runs one after another."""
    sensed = detector.characterise(header, netlist, folder / "detector", duty)
    curve = corrector.short_curve(header, netlist, folder / "corrector", duty, corrector.rest_points(sensed))
    swing = replica.characterise(header, netlist, folder / "replica")

    params = {"corner": corner,
              "duty": {"input_duty": duty, "error_ps": curve["error_ps"], "measured_codes": curve["measured_codes"],
                       "narrowest_phase_ps": curve["narrowest_phase_ps"], "detector": sensed},
              "swing": swing}
    plant.check(params)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def trained_codes(params, folder, preset):
    """Codes that the logic wrote on the model; a flagged or unfinished bring-up is a failed bench."""
    result = train.train(params, folder / f"train_{preset}", preset=preset)
    raised = [name for name in FLAGS_THAT_STOP if result["flags"].get(name)]
    if not result["done"] or raised:
        raise MeasureError(f"training with preset {preset} ended with done {result['done']} and flags {raised}")
    # the short curve interpolates codes away from the loop's turns; a decision on one near a turn voids it
    dcc_bench.checked_training(result, params["duty"], params["duty"]["detector"])
    return {key: int(result[key]) for key in ("dcc_code", "tail_code", "pre", "post", "main")}


def agreement(model, transistors):
    """|model − transistors| / transistors, in percent."""
    if not transistors > 0:
        raise MeasureError(f"a transistor figure of {transistors!r} can't hold a model against it")
    return abs(model - transistors) / transistors * 100


def ami_agreement(eye, measured):
    """AMI eye figures of model.ami.corner_eye, held against the transistor lane's eye."""
    return {"ami_eye_height_mvppd": eye["eye_height_mvppd"],
            "ami_eye_width_ui": eye["eye_width_ui"],
            "ami_init_getwave_difference_mv": eye["init_getwave_difference_mv"],
            "ami_height_error_pct": agreement(eye["eye_height_mvppd"], measured["eye_height_mvppd"]),
            "ami_width_error_pct": agreement(eye["eye_width_ui"], measured["eye_width_ui"])}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.bench")
    parser.add_argument("bench", choices=("model", "lane"))
    options = parser.parse_args(arguments)

    where = corner_environment()
    corner, header, netlist, folder = where["corner"], where["header"], where["netlist"], where["folder"]
    folder.mkdir(parents=True, exist_ok=True)

    params = block_params(corner, header, netlist, folder)
    codes = trained_codes(params, folder, "1m")
    # the 18 dB estimate is a stretch row of the model bench at tt alone
    long = options.bench == "model" and corner in LONG_CORNERS
    codes_18db = trained_codes(params, folder, "18db") if long else None
    (folder / "codes.json").write_text(json.dumps({"1m": codes, "18db": codes_18db}, indent=1) + "\n")

    figures = {name: codes[name] for name in ("dcc_code", "tail_code", "pre", "post")}
    figures["aim_current_ma"] = params["swing"]["aim_current_ma"]
    model = link.corner_figures(header, netlist, folder / "model", codes, codes_18db)
    figures |= {f"model_{name}": value for name, value in model.items()}
    figures["eye_height_1e12_mvppd"] = model["eye_height_1e12_mvppd"]
    if codes_18db is not None:
        figures["eye_height_1e12_18db_mvppd"] = model["eye_height_1e12_18db_mvppd"]

    if options.bench == "lane":
        # the AMI eye needs no transistors, so a broken IBIS view fails the bench before the lane runs
        eye = ami.corner_eye(corner, codes["pre"], codes["post"], folder / "ami")
        current = params["swing"]["current_ma"][codes["tail_code"]] * 1e-3
        common_mode = where["vdd"] - lane.LOAD_COMMON_MODE * where["res_scale"] * current
        measured = lane.run(folder / "lane", header, netlist, codes, where["vdd"], where["res_scale"],
                            common_mode=common_mode)
        figures |= measured
        figures["tail_current_error_pct"] = agreement(measured["tail_current_ma"], params["swing"]["aim_current_ma"])
        figures["stat_height_error_pct"] = agreement(model["eye_height_mvppd"], measured["eye_height_mvppd"])
        figures["stat_width_error_pct"] = agreement(model["eye_width_ui"], measured["eye_width_ui"])
        figures |= ami_agreement(eye, measured)
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, train.SimulationError, KeyError, ValueError, OSError, RuntimeError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
