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


def line_offset_mv(written, outputs, first, second, zero):
    """Offset of the line through two held samples: its output at the written zero, less that zero,
    over its slope, in mV."""
    span = written[second] - written[first]
    if span == 0:
        raise MeasureError(f"levels {first} and {second} are written equal")
    slope = (outputs[second] - outputs[first]) / span
    if slope <= 0:
        raise MeasureError(f"slope {slope:.3f} of levels {first} and {second} is not positive")
    at_zero = outputs[first] + slope * (zero - written[first])
    return (at_zero - zero) / slope * 1e3, slope


# Offset bench levels in read order: two in each outer third, then the mid-scale reading with its gain
# pair, read last as before.
BOTTOM, TOP = (0, 1), (2, 3)
GAIN_LOW, GAIN_HIGH, MIDDLE = 4, 5, 6


def offset_levels_figures(written, outputs):
    """Mid-scale offset, and the offset where each input pair conducts alone, in mV at the input."""
    if len(written) != 7 or len(outputs) != 7:
        raise MeasureError(f"the offset bench reads 7 levels, not {len(written)} written and {len(outputs)} held")
    zero = written[MIDDLE]
    for name, pair, sign in (("bottom", BOTTOM, -1), ("top", TOP, 1)):
        for level in pair:
            if sign * (written[level] - zero) <= FULL_SCALE_V / 6:
                raise MeasureError(f"level {level} at {written[level] - zero:+.3f} V lies outside the {name} third")
    figures = offset_figures(written, outputs, GAIN_LOW, GAIN_HIGH, MIDDLE)
    figures["input_bottom_mv"], figures["slope_bottom"] = line_offset_mv(written, outputs, *BOTTOM, zero)
    figures["input_top_mv"], figures["slope_top"] = line_offset_mv(written, outputs, *TOP, zero)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["linearity", "offset"])
    args = parser.parse_args()
    levels = 32 if args.kind == "linearity" else 7
    folder = run_dir()
    written = read_samples(folder / "written.txt", levels)
    outputs = read_samples(folder / "outputs.txt", levels)
    if args.kind == "linearity":
        report(endpoint_figures(written, outputs))
    else:
        report(offset_levels_figures(written, outputs))


if __name__ == "__main__":
    main_guard(main)
