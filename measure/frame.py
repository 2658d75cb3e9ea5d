"""Frame figures: slots read wrongly, gain, supply current and the slot timing reached."""

import argparse

import numpy as np

from measure.waves import (FULL_SCALE_V, MeasureError, crossings, main_guard, read_samples,
                           read_table, report, run_dir, value_at)

CELLS = 32
WRONG_PCT = 1.0
COLUMNS = ("time", "clk", "logic", "supply", "out", "supply_current", "reset_tg", "sel_any", "sel_index", "sel_tg")


def select_rises(table):
    """(time, cell) of every select rise at the sequencer's outputs, in order."""
    time, logic = table["time"], np.median(table["logic"])
    rises = crossings(time, table["sel_any"], logic / 2, rising=True)
    falls = crossings(time, table["sel_any"], logic / 2, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        middle = 0.5 * (rise + end)
        weight = value_at(time, table["sel_any"], middle)
        if weight < 0.5 * logic:
            raise MeasureError(f"select at {rise * 1e9:.2f} ns is a runt pulse")
        cell = value_at(time, table["sel_index"], middle) / weight - 1
        if abs(cell - round(cell)) > 0.2:
            raise MeasureError(f"two selects high at {middle * 1e9:.2f} ns")
        result.append((rise, int(round(cell))))
    return result


def latest_before(edges, instant):
    earlier = edges[edges <= instant]
    if not len(earlier):
        raise MeasureError(f"no clock edge before {instant * 1e9:.2f} ns")
    return earlier[-1]


def pulses(time, signal, level):
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            result.append((rise, later[0]))
    return result


def frame_figures(table, written, settle_ns):
    """Figures of one frame; written holds the 32 samples as written, in cell order."""
    time = table["time"]
    logic, supply = np.median(table["logic"]), np.median(table["supply"])
    read = select_rises(table)
    if not read:
        raise MeasureError("no select rose, so the frame never started")
    cells = [cell for _, cell in read]
    if cells != list(range(len(cells))) or len(cells) > CELLS:
        raise MeasureError(f"selects came in the order {cells}")

    clock_edges = crossings(time, table["clk"], logic / 2, rising=True)
    tg_rises = crossings(time, table["sel_tg"], supply / 2, rising=True)
    resets = pulses(time, table["reset_tg"], supply / 2)
    reset_rises = crossings(time, table["reset_tg"], supply / 2, rising=True)

    outputs, delays, windows, samples = [], [], [], []
    for index, (rise, cell) in enumerate(read):
        edge = latest_before(clock_edges, rise)
        instant = rise + settle_ns * 1e-9
        next_rise = read[index + 1][0] if index + 1 < len(read) else time[-1]
        if instant > next_rise:
            raise MeasureError(f"cell {cell}: sampling instant lies in the next slot")
        outputs.append(value_at(time, table["out"], instant))
        samples.append((instant - edge) * 1e9)
        at_tg = tg_rises[tg_rises >= rise]
        if not len(at_tg):
            raise MeasureError(f"cell {cell}: no select edge at the switches")
        delays.append((at_tg[0] - edge) * 1e9)
        next_reset = reset_rises[reset_rises > rise]
        if not len(next_reset):
            raise MeasureError(f"cell {cell}: no bus reset after its slot")
        windows.append((next_reset[0] - edge) * 1e9)

    x = np.array(written[:len(outputs)])
    y = np.array(outputs)
    wrong = CELLS - len(outputs)
    gain = float("nan")
    if len(outputs) >= 2:
        gain, offset = np.polyfit(x, y, 1)
        error_pct = np.abs(y - (gain * x + offset)) / abs(gain) / FULL_SCALE_V * 100
        wrong += int(np.sum(error_pct > WRONG_PCT))
        worst_pct = float(np.max(error_pct))
    else:
        worst_pct = float("nan")

    widths = [(fall - rise) * 1e9 for rise, fall in resets if read[0][0] - 30e-9 < rise < read[-1][0]]
    if not widths:
        raise MeasureError("no bus reset pulse during the frame")
    start, end = read[0][0], min(read[-1][0] + (read[-1][0] - read[0][0]) / max(len(read) - 1, 1), time[-1])
    span = (time >= start) & (time <= end)
    supply_ma = float(np.trapezoid(table["supply_current"][span], time[span]) / (time[span][-1] - time[span][0]) * 1e3)

    return {
        "wrong_slots": wrong,
        "worst_error_pct": worst_pct,
        "gain": float(gain),
        "supply_ma": supply_ma,
        "select_delay_ns": max(delays),
        "reset_width_ns": min(widths),
        "reset_width_max_ns": max(widths),
        "window_ns": min(windows),
        "sample_ns": max(samples),
    }


def run_port_bench(figures, description):
    """Reads a whole-port run and reports figures(table, written, settle_ns)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--settle-ns", type=float, required=True)
    args = parser.parse_args()
    folder = run_dir()
    table = read_table(folder / "frame.txt", COLUMNS)
    written = read_samples(folder / "written.txt", CELLS)
    report(figures(table, written, args.settle_ns))


def main():
    run_port_bench(frame_figures, __doc__)


if __name__ == "__main__":
    main_guard(main)
