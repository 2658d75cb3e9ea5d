import numpy as np
import pytest

from measure.slot import slot_figures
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
