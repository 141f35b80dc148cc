"""Eye diagram of a lane run, folded on two unit intervals at the bench receiver, and its start-up."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gialt import lane, measure


def figure(folder, title, output):
    wave = measure.read_wrdata(Path(folder) / "far.txt", lane.FAR_VECTORS)
    t = wave["time"]
    differential = (wave["rx_p"] - wave["rx_n"]) * 1e3
    t_begin, t_end = lane.read_window(folder)
    inside = (t >= t_begin) & (t < t_end)
    phase = ((t[inside] - t_begin) % (2 * lane.UI)) / lane.UI

    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for trace_phase, trace in zip(np.split(phase, breaks), np.split(differential[inside], breaks)):
        axes.plot(trace_phase, trace, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=80, metadata={"Software": None})


def startup(folder, title, output):
    """Near-end and far-end common mode and tail_dac's ibias against time, with the compared window."""
    wave = measure.read_wrdata(Path(folder) / "lane.txt", ["pad_p", "pad_n", lane.BIAS])
    far = measure.read_wrdata(Path(folder) / "far.txt", lane.FAR_VECTORS)
    t = wave["time"] * 1e9
    t_begin, t_end = lane.read_window(folder)

    fig, (common, bias) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    common.plot(t, (wave["pad_p"] + wave["pad_n"]) / 2 * 1e3, linewidth=0.5, label="pads")
    common.plot(far["time"] * 1e9, (far["rx_p"] + far["rx_n"]) / 2 * 1e3, linewidth=0.5, label="bench receiver")
    common.set_ylabel("common mode (mV)")
    common.legend(fontsize=8)
    bias.plot(t, wave[lane.BIAS] * 1e3, linewidth=0.5, color="tab:green")
    bias.set_ylabel("ibias (mV)")
    bias.set_xlabel("time (ns)")
    for axes in (common, bias):
        axes.axvspan(t_begin * 1e9, t_end * 1e9, color="tab:grey", alpha=0.15)
        axes.grid(alpha=0.3)
    common.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=80, metadata={"Software": None})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding lane.txt and far.txt")
    parser.add_argument("title")
    parser.add_argument("output")
    parser.add_argument("--startup", action="store_true", help="common mode and ibias against time")
    arguments = parser.parse_args()
    (startup if arguments.startup else figure)(arguments.folder, arguments.title, arguments.output)


if __name__ == "__main__":
    main()
