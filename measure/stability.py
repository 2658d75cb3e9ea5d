"""Phase margin, crossover and gain margin of the follower loop, from the loop gain of each case."""

import argparse
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, main_guard, read_table, report, run_dir

MODES = ("fast", "slow")
LEVELS = ("low", "minus_300mv", "minus_200mv", "minus_100mv", "mid", "plus_100mv", "plus_200mv", "plus_300mv", "high")


def margins(frequency, real, imaginary):
    """Crossover (Hz), phase margin (deg) and gain margin (dB) of a loop gain T = A beta."""
    gain = np.hypot(real, imaginary)
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    magnitude_db = 20 * np.log10(gain)
    phase = np.degrees(np.unwrap(np.arctan2(imaginary, real)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 30:
        raise MeasureError(f"loop gain has {phase[0]:.0f} degrees at the lowest frequency, so the feedback is not negative")
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude_db <= 0)[0]
    if not len(below):
        raise MeasureError("loop gain never falls to 1")
    upper = below[0]
    lower = upper - 1
    fraction = magnitude_db[lower] / (magnitude_db[lower] - magnitude_db[upper])
    log_crossover = np.log10(frequency[lower]) + fraction * (np.log10(frequency[upper]) - np.log10(frequency[lower]))
    phase_at = phase[lower] + fraction * (phase[upper] - phase[lower])
    gain_margin = float("inf")
    under = np.nonzero(phase <= -180)[0]
    if len(under):
        upper = under[0]
        lower = upper - 1
        share = (phase[lower] + 180) / (phase[lower] - phase[upper])
        gain_margin = -(magnitude_db[lower] + share * (magnitude_db[upper] - magnitude_db[lower]))
    return 10 ** log_crossover, 180 + phase_at, gain_margin


def stability_figures(folder, levels=LEVELS):
    figures, worst = {}, None
    for mode in MODES:
        for level in levels:
            table = read_table(Path(folder) / f"loop_{mode}_{level}.txt", ("frequency", "loop_re", "loop_im"))
            crossover, margin, gain_margin = margins(table["frequency"], table["loop_re"], table["loop_im"])
            figures[f"crossover_{mode}_{level}_mhz"] = crossover / 1e6
            figures[f"pm_{mode}_{level}_deg"] = margin
            figures[f"gm_{mode}_{level}_db"] = gain_margin
            worst = margin if worst is None else min(worst, margin)
    figures["pm_min_deg"] = worst
    return figures


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    report(stability_figures(run_dir()))


if __name__ == "__main__":
    main_guard(main)
