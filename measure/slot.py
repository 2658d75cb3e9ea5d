"""Slot figures: settling error after a full-scale change, and the trace of the previous sample."""

import numpy as np

from measure.frame import latest_before, run_port_bench, select_rises
from measure.waves import FULL_SCALE_V, MeasureError, crossings, main_guard, value_at

HOLD_S = 1e-6
UP, UP_REFERENCE, DOWN, DOWN_REFERENCE = 1, 2, 3, 4
AFTER_MINUS, AFTER_PLUS = 5, 7


def held_output(table, rises, cell):
    """Output 1 us after cell's select, which must still be the one selected then."""
    time = table["time"]
    instant = rises[cell] + HOLD_S
    weight = value_at(time, table["sel_any"], instant)
    selected = value_at(time, table["sel_index"], instant) / weight - 1 if weight > 0 else -1
    if abs(selected - cell) > 0.2:
        raise MeasureError(f"cell {cell} is no longer selected 1 us after its select")
    return value_at(time, table["out"], instant)


def first_rises(table, count):
    """Time of the first select rise of each of cells 0 to count - 1."""
    rises = {}
    for rise, cell in select_rises(table):
        rises.setdefault(cell, rise)
    missing = [cell for cell in range(count) if cell not in rises]
    if missing:
        raise MeasureError(f"cells {missing} were never selected")
    return rises


def references(table, written, rises):
    """Outputs of the held reference cells 2 and 4, and the gain between them."""
    outputs = {UP: held_output(table, rises, UP_REFERENCE), DOWN: held_output(table, rises, DOWN_REFERENCE)}
    gain = (outputs[UP] - outputs[DOWN]) / (written[UP_REFERENCE] - written[DOWN_REFERENCE])
    if gain <= 0:
        raise MeasureError(f"gain {gain:.3f} is not positive")
    return outputs, gain


def change_error(table, written, cell, instant, outputs, gain):
    """Error of change cell 1 or 3 at instant against the next cell, in % of full scale at the input."""
    output = value_at(table["time"], table["out"], instant)
    expected = outputs[cell] + gain * (written[cell] - written[cell + 1])
    return (output - expected) / gain / FULL_SCALE_V * 100


def change_figures(table, written, settle_ns, rises=None):
    """Settling errors of the full-scale changes up (cell 1) and down (cell 3) against the held
    references of cells 2 and 4, in % of full scale referred to the input, and the gain."""
    if rises is None:
        rises = first_rises(table, DOWN_REFERENCE + 1)
    outputs, gain = references(table, written, rises)
    up_pct, down_pct = (change_error(table, written, cell, rises[cell] + settle_ns * 1e-9, outputs, gain)
                        for cell in (UP, DOWN))
    return {
        "error_pct": max(abs(up_pct), abs(down_pct)),
        "error_up_pct": up_pct,
        "error_down_pct": down_pct,
        "gain": gain,
    }


def clock_timed_figures(table, written, delays_ns):
    """The two full-scale changes sampled at fixed delays after the rising clk that raised each
    one's select: the later select's delay, the earlier clk of the next slot, and for each delay the
    error of larger size with its sign."""
    rises = first_rises(table, DOWN_REFERENCE + 1)
    outputs, gain = references(table, written, rises)
    edges = crossings(table["time"], table["clk"], np.median(table["logic"]) / 2, rising=True)
    select_ns, next_clock_ns, errors = [], [], {delay: [] for delay in delays_ns}
    for cell in (UP, DOWN):
        edge = latest_before(edges, rises[cell])
        following = latest_before(edges, rises[cell + 1])
        select_ns.append((rises[cell] - edge) * 1e9)
        next_clock_ns.append((following - edge) * 1e9)
        for delay in delays_ns:
            instant = edge + delay * 1e-9
            if instant > following + 1e-12:
                raise MeasureError(f"cell {cell}: {delay:g} ns after its clk lies in the next slot")
            errors[delay].append(change_error(table, written, cell, instant, outputs, gain))
    return {
        "select_ns": max(select_ns),
        "next_clock_ns": min(next_clock_ns),
        "errors_pct": {delay: max(pair, key=abs) for delay, pair in errors.items()},
    }


def slot_figures(table, written, settle_ns):
    rises = first_rises(table, AFTER_PLUS + 1)
    changes = change_figures(table, written, settle_ns, rises)
    gain = changes["gain"]
    after_minus = held_output(table, rises, AFTER_MINUS)
    after_plus = held_output(table, rises, AFTER_PLUS)
    history = (after_plus - after_minus - gain * (written[AFTER_PLUS] - written[AFTER_MINUS])) / gain / FULL_SCALE_V * 100
    return {
        "error_pct": changes["error_pct"],
        "error_up_pct": changes["error_up_pct"],
        "error_down_pct": changes["error_down_pct"],
        "history_pct": abs(history),
        "gain": gain,
    }


def main():
    run_port_bench(slot_figures, __doc__)


if __name__ == "__main__":
    main_guard(main)
