"""Static figures of the read path: endpoint deviation and gain, and the input-referred offset."""

import argparse

import numpy as np

from measure.waves import FULL_SCALE_V, MeasureError, main_guard, read_samples, report, run_dir


def endpoint_figures(written, outputs):
    """Largest deviation from the line through the first and last level, in % of full scale."""
    x, y = np.asarray(written, float), np.asarray(outputs, float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("need at least three levels, each with an output")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x[-1] - x[0] <= 0:
        raise MeasureError("the levels do not span a range")
    gain = (y[-1] - y[0]) / (x[-1] - x[0])
    if gain <= 0:
        raise MeasureError(f"gain {gain:.3f} is not positive")
    line = y[0] + gain * (x - x[0])
    deviation = np.abs(y - line) / gain / FULL_SCALE_V * 100
    return {"deviation_pct": float(np.max(deviation)), "gain": float(gain)}


def offset_figures(written, outputs, low=0, high=1, middle=2):
    """Held mid-scale output minus its written sample, over the gain of two outer levels, in mV."""
    gain = (outputs[high] - outputs[low]) / (written[high] - written[low])
    if gain <= 0:
        raise MeasureError(f"gain {gain:.3f} is not positive")
    return {"input_mv": (outputs[middle] - written[middle]) / gain * 1e3, "gain": gain}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["linearity", "offset"])
    parser.add_argument("--levels", type=int, default=32)
    args = parser.parse_args()
    folder = run_dir()
    written = read_samples(folder / "written.txt", args.levels)
    outputs = read_samples(folder / "outputs.txt", args.levels)
    if args.kind == "linearity":
        report(endpoint_figures(written, outputs))
    else:
        report(offset_figures(written, outputs))


if __name__ == "__main__":
    main_guard(main)
