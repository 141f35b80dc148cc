"""Eye diagram of a lane run, folded on two unit intervals at the bench receiver."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gialt import lane, measure


def figure(folder, title, output):
    wave = measure.read_wrdata(Path(folder) / "lane.txt", ["time", "rx_p", "rx_n"])
    t = wave["time"]
    differential = (wave["rx_p"] - wave["rx_n"]) * 1e3
    t_begin = lane.window_start(lane.channel_delay(lane.ROOT / lane.CHANNEL))
    window = (t >= t_begin) & (t < t_begin + lane.COMPARED_BITS * lane.UI)
    phase = ((t[window] - t_begin) % (2 * lane.UI)) / lane.UI

    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    order = np.argsort(t[window])
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for trace_phase, trace in zip(np.split(phase[order], breaks), np.split(differential[window][order], breaks)):
        axes.plot(trace_phase, trace, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=80, metadata={"Software": None})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding lane.txt")
    parser.add_argument("title")
    parser.add_argument("output")
    arguments = parser.parse_args()
    figure(arguments.folder, arguments.title, arguments.output)


if __name__ == "__main__":
    main()
