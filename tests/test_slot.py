import numpy as np
import pytest

from measure.slot import change_figures, clock_timed_figures, slot_figures
from measure.waves import MeasureError
from tests.synthetic import frame_table

FS = 1.3
WRITTEN = [-FS, FS, FS, -FS, -FS, 0.4, FS, 0.4] + [0.0] * 24
HOLD = {cell: 1.1e-6 for cell in (2, 4, 5, 7)}


def test_settled_slots_have_no_error():
    table, _ = frame_table(WRITTEN, hold=HOLD, settle_tau=1.5e-9)
    figures = slot_figures(table, WRITTEN, settle_ns=20)
    assert figures["error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["history_pct"] == pytest.approx(0, abs=0.01)
    assert figures["gain"] == pytest.approx(0.9, rel=1e-3)


def test_error_sign_follows_the_direction():
    # an output 0.5% of full scale short of the upward change
    table, _ = frame_table(WRITTEN, hold=HOLD, settle_tau=1.5e-9, errors={1: -0.9 * 0.013})
    figures = slot_figures(table, WRITTEN, 20)
    assert figures["error_up_pct"] == pytest.approx(-0.5, abs=0.02)
    assert figures["error_down_pct"] == pytest.approx(0, abs=0.02)
    assert figures["error_pct"] == pytest.approx(0.5, abs=0.02)


def test_worst_direction_in_both_orders():
    for up, down in ((0.013, 0.026), (0.026, 0.013)):
        table, _ = frame_table(WRITTEN, hold=HOLD, settle_tau=1.5e-9, errors={1: 0.9 * up, 3: -0.9 * down})
        assert slot_figures(table, WRITTEN, 20)["error_pct"] == pytest.approx(1.0, abs=0.03)


def test_history_of_the_previous_sample():
    # the value read after +FS lies 0.2% of full scale above the one read after -FS
    table, _ = frame_table(WRITTEN, hold=HOLD, settle_tau=1.5e-9, errors={7: 0.9 * 0.0052})
    assert slot_figures(table, WRITTEN, 20)["history_pct"] == pytest.approx(0.2, abs=0.01)


def test_unheld_reference_fails():
    table, _ = frame_table(WRITTEN, hold={2: 1.1e-6, 4: 1.1e-6, 5: 1.1e-6, 9: 1.1e-6}, settle_tau=1.5e-9)
    with pytest.raises(MeasureError, match="cell 7 is no longer selected"):
        slot_figures(table, WRITTEN, 20)


# CHANGES ALONE
# the first five cells, as the port model's deck reads them
CHANGES = WRITTEN[:5]
CHANGE_HOLD = {2: 1.1e-6, 4: 1.1e-6}


def test_change_errors_have_their_size_and_sign():
    # up 0.5% of full scale above its target, down 0.25% below
    table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=1.5e-9, errors={1: 0.9 * 0.013, 3: -0.9 * 0.0065})
    figures = change_figures(table, CHANGES, 20)
    assert figures["error_up_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["error_down_pct"] == pytest.approx(-0.25, abs=0.01)
    assert figures["error_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["gain"] == pytest.approx(0.9, rel=1e-3)


def test_change_error_takes_the_worse_direction_in_both_orders():
    for up, down in ((0.013, -0.026), (-0.026, 0.013)):
        table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=1.5e-9, errors={1: 0.9 * up, 3: 0.9 * down})
        figures = change_figures(table, CHANGES, 20)
        assert figures["error_up_pct"] == pytest.approx(up / 0.026, abs=0.01)
        assert figures["error_down_pct"] == pytest.approx(down / 0.026, abs=0.01)
        assert figures["error_pct"] == pytest.approx(1.0, abs=0.01)


def test_slot_figures_carry_the_change_figures():
    table, _ = frame_table(WRITTEN, hold=HOLD, settle_tau=1.5e-9, errors={1: 0.9 * 0.013, 3: 0.9 * 0.0065})
    slot = slot_figures(table, WRITTEN, 20)
    for name, value in change_figures(table, WRITTEN, 20).items():
        assert slot[name] == value


def test_change_without_its_down_reference_fails():
    table, _ = frame_table(CHANGES[:4], hold={2: 1.1e-6}, settle_tau=1.5e-9)
    with pytest.raises(MeasureError, match=r"cells \[4\] were never selected"):
        change_figures(table, CHANGES, 20)


# SAMPLED AFTER THE RISING CLK
# The synthetic clk crosses mid-logic 0.1 ns into its edge. The select reaches the sequencer's output
# 3.0 ns after the crossing and out starts to settle 3.7 ns after it, so a full-scale change leaves
# 100 * exp(-(delay - 3.7 ns) / tau) % of full scale.

def test_errors_after_the_clock_have_their_size_and_sign():
    table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=2e-9)
    figures = clock_timed_figures(table, CHANGES, [12.0, 20.0])
    assert figures["select_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["next_clock_ns"] == pytest.approx(28.1, abs=0.01)
    # up settles from below, down from above; both have the same size, the larger is kept with its sign
    assert abs(figures["errors_pct"][12.0]) == pytest.approx(100 * np.exp(-(12.0 - 3.7) / 2), rel=0.02)
    assert abs(figures["errors_pct"][20.0]) == pytest.approx(100 * np.exp(-(20.0 - 3.7) / 2), abs=0.002)


def test_error_after_the_clock_keeps_the_larger_change_with_its_sign_in_both_orders():
    for up, down, larger in ((0.013, -0.0065, 0.5), (0.0065, -0.013, -0.5)):
        table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=1.5e-9, errors={1: 0.9 * up, 3: 0.9 * down})
        assert clock_timed_figures(table, CHANGES, [25.0])["errors_pct"][25.0] == pytest.approx(larger, abs=0.01)


def test_later_select_is_taken_in_both_orders():
    for widths in ({1: 3.0e-9}, {3: 3.0e-9}):
        table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=1.5e-9, reset_width=widths)
        assert clock_timed_figures(table, CHANGES, [25.0])["select_ns"] == pytest.approx(4.0, abs=0.05)


def test_delay_in_the_next_slot_fails():
    table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=1.5e-9)
    with pytest.raises(MeasureError, match="lies in the next slot"):
        clock_timed_figures(table, CHANGES, [28.2])


def test_select_without_a_clock_edge_before_it_fails():
    table, _ = frame_table(CHANGES, hold=CHANGE_HOLD, settle_tau=1.5e-9)
    table["clk"] = np.zeros_like(table["clk"])
    with pytest.raises(MeasureError, match="no clock edge before"):
        clock_timed_figures(table, CHANGES, [25.0])
