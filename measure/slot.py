"""Slot figures: settling error after a full-scale change, and the trace of the previous sample."""

from measure.frame import run_port_bench, select_rises
from measure.waves import FULL_SCALE_V, MeasureError, main_guard, value_at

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


def change_figures(table, written, settle_ns, rises=None):
    """Settling errors of the full-scale changes up (cell 1) and down (cell 3) against the held
    references of cells 2 and 4, in % of full scale referred to the input, and the gain."""
    time = table["time"]
    if rises is None:
        rises = first_rises(table, DOWN_REFERENCE + 1)

    up_reference = held_output(table, rises, UP_REFERENCE)
    down_reference = held_output(table, rises, DOWN_REFERENCE)
    gain = (up_reference - down_reference) / (written[UP_REFERENCE] - written[DOWN_REFERENCE])
    if gain <= 0:
        raise MeasureError(f"gain {gain:.3f} is not positive")

    def settled_error(cell, reference_cell, reference):
        output = value_at(time, table["out"], rises[cell] + settle_ns * 1e-9)
        expected = reference + gain * (written[cell] - written[reference_cell])
        return (output - expected) / gain / FULL_SCALE_V * 100

    up_pct = settled_error(UP, UP_REFERENCE, up_reference)
    down_pct = settled_error(DOWN, DOWN_REFERENCE, down_reference)
    return {
        "error_pct": max(abs(up_pct), abs(down_pct)),
        "error_up_pct": up_pct,
        "error_down_pct": down_pct,
        "gain": gain,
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
