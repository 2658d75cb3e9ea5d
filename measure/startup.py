"""Settling of the supply and bias currents after each enable rise and mode change."""

import numpy as np

from measure.waves import MeasureError, crossings, main_guard, read_table, report, run_dir

WINDOW_S = 5e-6
TOLERANCE = 0.01
MARGIN_S = 2e-9
CURRENTS = ("supply_current", "bias1", "bias2", "bias3", "bias4")
COLUMNS = ("time", "enable_in", "slow_in", "logic") + CURRENTS


def settle_time(time, signal, begin, end):
    """Time after begin from which signal stays within TOLERANCE of its value at end."""
    span = (time >= begin) & (time <= end)
    window_time, window = time[span], signal[span]
    final = float(np.interp(end, time, signal))
    if final == 0:
        raise MeasureError(f"current is zero {end * 1e9:.0f} ns into the run")
    outside = np.nonzero(np.abs(window - final) > TOLERANCE * abs(final))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    settled_at = window_time[last + 1] if last + 1 < len(window_time) else end
    return float(settled_at - begin)


def events(table):
    """Enable rises and mode changes, the edges after which the bias must settle."""
    time, half = table["time"], np.median(table["logic"]) / 2
    enable_rises = list(crossings(time, table["enable_in"], half, rising=True))
    enable_falls = list(crossings(time, table["enable_in"], half, rising=False))
    mode_changes = list(crossings(time, table["slow_in"], half, True)) + list(crossings(time, table["slow_in"], half, False))
    every = sorted(enable_rises + enable_falls + mode_changes)
    judged = sorted(enable_rises + mode_changes)
    if not judged:
        raise MeasureError("no enable rise and no mode change in the run")
    return judged, every


def startup_figures(table):
    time = table["time"]
    judged, every = events(table)
    figures, worst = {}, 0.0
    for number, begin in enumerate(judged, start=1):
        later = [edge for edge in every if edge > begin]
        end = min([begin + WINDOW_S] + later) - MARGIN_S
        if end > time[-1]:
            raise MeasureError(f"run ends before {WINDOW_S * 1e6:.0f} us after the edge at {begin * 1e9:.0f} ns")
        settle = max(settle_time(time, table[name], begin, end) for name in CURRENTS)
        figures[f"settle{number}_ns"] = settle * 1e9
        worst = max(worst, settle)
    figures["settle_ns"] = worst * 1e9
    return figures


def main():
    report(startup_figures(read_table(run_dir() / "startup.txt", COLUMNS)))


if __name__ == "__main__":
    main_guard(main)
