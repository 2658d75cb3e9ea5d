"""Synthetic bench tables with known answers."""

import numpy as np

LOGIC, SUPPLY = 1.2, 3.3
STEP = 0.02e-9


def ramp(time, start, stop, low, high, edge=0.2e-9):
    """A pulse from low to high between start and stop, with linear edges."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def frame_table(written, gain=0.9, offset=1.65, slot=28.1e-9, settle_tau=2e-9,
                select_delay=None, reset_width=None, errors=None, hold=None):
    """Whole-port table: clk, selects, bus reset at the switches, and an output that settles."""
    count = len(written)
    select_delay = select_delay or {}
    reset_width = reset_width or {}
    errors = errors or {}
    hold = hold or {}
    edges, t = [], 20e-9
    for cell in range(count + 2):
        edges.append(t)
        t += slot + hold.get(cell - 1, 0.0)
    end = t + slot
    time = np.arange(0, end, STEP)
    clk = np.zeros_like(time)
    for edge in edges:
        clk += ramp(time, edge, edge + slot / 2, 0, LOGIC)
    sel_any = np.zeros_like(time)
    sel_index = np.zeros_like(time)
    sel_tg = np.zeros_like(time)
    reset_tg = np.zeros_like(time)
    out = np.full_like(time, offset)
    for cell in range(count):
        edge = edges[cell + 1]
        stop = edges[cell + 2]
        width = reset_width.get(cell, 2.0e-9)
        reset_tg += ramp(time, edge + 0.5e-9, edge + 0.5e-9 + width, 0, SUPPLY)
        on = edge + 0.5e-9 + width + 0.5e-9
        select = ramp(time, on, stop + 0.4e-9, 0, LOGIC)
        sel_any += select
        sel_index += (cell + 1) * select
        delay = select_delay.get(cell, on - edge + 0.8e-9)
        sel_tg += ramp(time, edge + delay, stop + 1.0e-9, 0, SUPPLY)
        target = offset + gain * written[cell] + errors.get(cell, 0.0)
        begin = np.searchsorted(time, edge + delay)
        after = time[begin:] - time[begin]
        out[begin:] = target + (out[begin] - target) * np.exp(-after / settle_tau)
    reset_tg += ramp(time, edges[count + 1] + 0.5e-9, end + 1, 0, SUPPLY)
    return {
        "time": time, "clk": clk, "logic": np.full_like(time, LOGIC), "supply": np.full_like(time, SUPPLY),
        "out": out, "supply_current": np.full_like(time, 2.0e-3), "reset_tg": reset_tg,
        "sel_any": sel_any, "sel_index": sel_index, "sel_tg": sel_tg,
    }, edges


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_samples(path, values):
    with open(path, "w") as handle:
        for index, value in enumerate(values):
            handle.write(f"sample {index} {value:.6f}\n")
