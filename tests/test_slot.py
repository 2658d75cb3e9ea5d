import numpy as np
import pytest

from measure.slot import change_figures, slot_figures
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
