"""Datasheet plots from a lane run folder: the statistical eye's contours and the training trace."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gialt.measure import MeasureError, read_wrdata
from model import link, pulses

CONTOUR_BERS = (1e-6, 1e-9, 1e-12)
LOOPS = ("duty", "swing")


def pulse_record(folder):
    """Far-end link record of a pulses run folder, rebuilt from its waveform and ac sweep as pulses.measure does."""
    folder = Path(folder)
    wave = read_wrdata(folder / "pulses.txt", ["pad_p", "pad_n"])
    frequency, impedance = pulses.read_impedance(folder / "impedance.txt")
    responses, _ = pulses.cut(wave["time"], wave["pad_p"] - wave["pad_n"])
    admittance = 1 / impedance - 1 / pulses.LOAD_OHM
    return {"frequency_hz": frequency,
            "admittance_s": {"real": admittance.real, "imag": admittance.imag},
            "norton_a": {tap: pulses.norton(responses[tap], frequency, impedance) for tap in pulses.TAPS}}


def contours(folder, length=1.0):
    """Eye opening (V) against sampling phase (UI) at each ratio of CONTOUR_BERS, with the 1e-12 figures."""
    pulse = link.combine(link.far_end(pulse_record(folder), length))
    return {ber: link.statistical_eye(pulse, ber=ber) for ber in CONTOUR_BERS}


def contour_figure(folder, title, output):
    found = contours(folder)
    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for ber, eye in found.items():
        phase = np.asarray(eye["phases_ui"])
        half = 1e3 * np.asarray(eye["heights"]) / 2
        inside = half > 0
        loop_phase = np.concatenate((phase[inside], phase[inside][::-1], phase[inside][:1]))
        loop_half = np.concatenate((half[inside], -half[inside][::-1], half[inside][:1]))
        axes.plot(loop_phase, loop_half, linewidth=1.2, label=f"{ber:.0e}")
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the pulse peak (UI)")
    axes.set_ylabel("far-end opening (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="bit error ratio", fontsize=7, title_fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=100, metadata={"Software": None})
    plt.close(fig)
    final = found[link.TARGET_BER]
    return {"eye_height_1e12_mvppd": 1e3 * final["height"], "eye_width_1e12_ui": final["width_ui"]}


def training_trace(result):
    """Comparisons of each loop from a training result: times (ns), codes and chop states, in time order."""
    try:
        trace = json.loads(Path(result).read_text())["trace"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{result}: no training trace: {error}") from None
    loops = {}
    for loop in LOOPS:
        try:
            entries = sorted((float(e["time_ns"]), int(e["code"]), int(e["chop"])) for e in trace if e["loop"] == loop)
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{result}: garbled trace entry: {error}") from None
        if not entries:
            raise MeasureError(f"{result}: the trace holds no comparison of the {loop} loop")
        loops[loop] = np.array(entries)
    return loops


def training_figure(result, title, output):
    loops = training_trace(result)
    final = json.loads(Path(result).read_text())
    fig, (duty, swing) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.2), dpi=100)
    # each loop's legend goes where the other loop runs, which leaves that part of its panel empty
    for axes, loop, name, corner in ((duty, "duty", "dcc_code", "upper right"), (swing, "swing", "tail_code", "upper left")):
        time, code, chop = loops[loop].T
        axes.step(time, code, where="post", linewidth=1.0, color="tab:blue")
        for state, marker in ((0, "o"), (1, "s")):
            pick = chop == state
            axes.plot(time[pick], code[pick], marker, markersize=2.5, color="tab:blue" if state == 0 else "tab:orange",
                      label=f"chop {state}")
        axes.axhline(final[name], color="tab:green", linewidth=0.8, linestyle="--", label=f"written {final[name]}")
        axes.set_ylabel(name, fontsize=8)
        axes.margins(y=0.15)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6, loc=corner)
    swing.set_xlabel("time from the start of the bench (ns)")
    duty.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=100, metadata={"Software": None})
    plt.close(fig)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.datasheet_plots", description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    contour = commands.add_parser("contour", help="statistical eye contours of a pulses run folder, 1 m channel")
    contour.add_argument("folder", type=Path)
    contour.add_argument("title")
    contour.add_argument("output", type=Path)
    training = commands.add_parser("training", help="dcc_code and tail_code against time from a result.json")
    training.add_argument("result", type=Path)
    training.add_argument("title")
    training.add_argument("output", type=Path)
    options = parser.parse_args(arguments)

    if options.plot == "contour":
        figures = contour_figure(options.folder, options.title, options.output)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    else:
        training_figure(options.result, options.title, options.output)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, link.LinkError, pulses.PulseError, OSError) as failure:
        print(f"datasheet plot failed: {failure}", file=sys.stderr)
        sys.exit(1)
