"""Settling of the supply and bias currents after each enable rise and mode change, and the currents
and reference pin voltage while disabled."""

import numpy as np

from measure.waves import MeasureError, crossings, main_guard, read_table, report, run_dir

WINDOW_S = 5e-6
TOLERANCE = 0.01
MARGIN_S = 2e-9
LATE_S = 200e-9
CURRENTS = ("supply_current", "bias1", "bias2", "bias3", "bias4")
COLUMNS = ("time", "enable_in", "slow_in", "logic", "pin") + CURRENTS
DISABLED_NAMES = {"supply_current": "disabled_supply_ua", "bias1": "disabled_bias1_ua", "bias2": "disabled_bias2_ua",
                  "bias3": "disabled_bias3_ua", "bias4": "disabled_bias4_ua"}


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


def edges(table):
    time, half = table["time"], np.median(table["logic"]) / 2
    enable_rises = list(crossings(time, table["enable_in"], half, rising=True))
    enable_falls = list(crossings(time, table["enable_in"], half, rising=False))
    mode_changes = list(crossings(time, table["slow_in"], half, True)) + list(crossings(time, table["slow_in"], half, False))
    return enable_rises, enable_falls, mode_changes


def events(table):
    """Enable rises and mode changes, the edges after which the bias must settle."""
    enable_rises, enable_falls, mode_changes = edges(table)
    every = sorted(enable_rises + enable_falls + mode_changes)
    judged = sorted(enable_rises + mode_changes)
    if not judged:
        raise MeasureError("no enable rise and no mode change in the run")
    return judged, every


def late_mean(table, name, end):
    """Mean of a column over the LATE_S before end."""
    time = table["time"]
    span = (time >= end - LATE_S) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"no samples in the {LATE_S * 1e9:.0f} ns before {end * 1e9:.0f} ns")
    return float(np.mean(table[name][span]))


def stretches(table):
    """(fall, rise, next edge) for each disabled stretch: from an enable fall to the rise after it,
    and the enabled stretch that follows up to the next edge or the end of the run."""
    enable_rises, enable_falls, mode_changes = edges(table)
    every = sorted(enable_rises + enable_falls + mode_changes)
    found = []
    for fall in enable_falls:
        rise = next((edge for edge in enable_rises if edge > fall), None)
        if rise is None:
            continue
        if any(fall < edge < rise for edge in every):
            raise MeasureError(f"another edge lies in the disabled stretch from {fall * 1e9:.0f} ns")
        if rise - fall < LATE_S + 2 * MARGIN_S:
            raise MeasureError(f"the disabled stretch from {fall * 1e9:.0f} ns is shorter than {LATE_S * 1e9:.0f} ns")
        following = min([edge for edge in every if edge > rise] + [table["time"][-1]])
        found.append((fall, rise, following))
    if not found:
        raise MeasureError("no enable fall followed by a rise in the run")
    return found


def disabled_figures(table):
    """Currents late in each disabled stretch, the largest in magnitude of each, and the pin voltage
    late in the disabled and the following enabled stretch."""
    figures = {}
    worst = {name: 0.0 for name in CURRENTS}
    steps = []
    for fall, rise, following in stretches(table):
        for name in CURRENTS:
            value = late_mean(table, name, rise - MARGIN_S)
            if abs(value) >= abs(worst[name]):
                worst[name] = value
        disabled = late_mean(table, "pin", rise - MARGIN_S)
        enabled = late_mean(table, "pin", following - MARGIN_S)
        steps.append((abs(enabled - disabled), disabled, enabled))
    for name in CURRENTS:
        figures[DISABLED_NAMES[name]] = worst[name] * 1e6
    _, disabled, enabled = max(steps)
    figures["disabled_iref_v"] = disabled
    figures["enabled_iref_v"] = enabled
    figures["iref_step_mv"] = (enabled - disabled) * 1e3
    return figures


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


def run_figures(path):
    table = read_table(path, COLUMNS)
    return startup_figures(table) | disabled_figures(table)


def main():
    report(run_figures(run_dir() / "startup.txt"))


if __name__ == "__main__":
    main_guard(main)
