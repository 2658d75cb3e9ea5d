"""Plots the output of a frame bench run with its sampling instants and the written samples."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.frame import COLUMNS, CELLS, frame_figures, select_rises  # noqa: E402
from measure.waves import main_guard, read_samples, read_table  # noqa: E402


def plot(folder, png, settle_ns):
    table = read_table(Path(folder) / "frame.txt", COLUMNS)
    written = read_samples(Path(folder) / "written.txt", CELLS)
    figures = frame_figures(table, written, settle_ns)
    rises = select_rises(table)
    time = table["time"] * 1e9
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time, table["out"], lw=0.8, label="out")
    instants = np.array([rise for rise, _ in rises]) * 1e9 + settle_ns
    samples = np.interp(instants, time, table["out"])
    axis.plot(instants, samples, "o", ms=3, label=f"sampled at select + {settle_ns:g} ns")
    middle = np.median(table["supply"]) / 2
    expected = middle + figures["gain"] * np.array(written[:len(rises)])
    axis.plot(instants, expected, "x", ms=4, label="written x gain")
    axis.set_xlim(instants[0] - 40, instants[-1] + 20)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out (V)")
    axis.set_title(f"random frame: {figures['wrong_slots']} wrong slots, gain {figures['gain']:.3f}", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--settle-ns", type=float, default=20)
    args = parser.parse_args()
    plot(args.folder, args.png, args.settle_ns)


if __name__ == "__main__":
    main_guard(main)
