import numpy as np
import pytest

from measure.frame import frame_figures
from measure.waves import MeasureError
from tests.synthetic import frame_table

WRITTEN = list(np.random.default_rng(7).uniform(-1.3, 1.3, 32))


def test_clean_frame_reads_every_slot():
    table, _ = frame_table(WRITTEN, gain=0.9)
    figures = frame_figures(table, WRITTEN, settle_ns=20)
    assert figures["wrong_slots"] == 0
    assert figures["gain"] == pytest.approx(0.9, rel=1e-3)
    assert figures["supply_ma"] == pytest.approx(2.0, rel=1e-3)


def test_gain_is_not_halved_or_inverted():
    table, _ = frame_table(WRITTEN, gain=0.45)
    assert frame_figures(table, WRITTEN, 20)["gain"] == pytest.approx(0.45, rel=1e-3)
    table, _ = frame_table(WRITTEN, gain=-0.9)
    assert frame_figures(table, WRITTEN, 20)["gain"] == pytest.approx(-0.9, rel=1e-3)


def test_one_wrong_slot_is_counted():
    # 2% of full scale at the input is 0.9 * 0.052 V at the output
    table, _ = frame_table(WRITTEN, errors={7: 0.9 * 0.052})
    figures = frame_figures(table, WRITTEN, 20)
    assert figures["wrong_slots"] == 1
    assert figures["worst_error_pct"] == pytest.approx(2.0, rel=0.1)


def test_half_percent_error_is_not_wrong():
    table, _ = frame_table(WRITTEN, errors={7: 0.9 * 0.013})
    assert frame_figures(table, WRITTEN, 20)["wrong_slots"] == 0


def test_slow_settling_makes_wrong_slots():
    table, _ = frame_table(WRITTEN, settle_tau=8e-9)
    assert frame_figures(table, WRITTEN, 20)["wrong_slots"] > 10


def test_select_delay_picks_the_largest_in_both_orders():
    for first, second in ((4.5e-9, 3.5e-9), (3.5e-9, 4.5e-9)):
        table, _ = frame_table(WRITTEN, select_delay={3: first, 10: second})
        assert frame_figures(table, WRITTEN, 20)["select_delay_ns"] == pytest.approx(4.5, abs=0.05)


def test_reset_width_picks_the_smallest_in_both_orders():
    for first, second in ((1.2e-9, 2.6e-9), (2.6e-9, 1.2e-9)):
        table, _ = frame_table(WRITTEN, reset_width={4: first, 9: second})
        figures = frame_figures(table, WRITTEN, 20)
        assert figures["reset_width_ns"] == pytest.approx(1.2, abs=0.05)
        assert figures["reset_width_max_ns"] == pytest.approx(2.6, abs=0.05)


def test_window_reaches_the_next_reset():
    table, _ = frame_table(WRITTEN)
    # next reset rises 0.5 ns after the next slot edge, 28.1 ns later
    assert frame_figures(table, WRITTEN, 20)["window_ns"] == pytest.approx(28.6, abs=0.05)


def test_sampling_instant_follows_the_select():
    table, _ = frame_table(WRITTEN)
    # select rises 3.0 ns after the edge at the sequencer in the synthetic frame
    assert frame_figures(table, WRITTEN, 20)["sample_ns"] == pytest.approx(23.0, abs=0.1)
    assert frame_figures(table, WRITTEN, 10)["sample_ns"] == pytest.approx(13.0, abs=0.1)


def test_missing_selects_fail():
    table, _ = frame_table(WRITTEN)
    table["sel_any"][:] = 0
    table["sel_index"][:] = 0
    with pytest.raises(MeasureError, match="never started"):
        frame_figures(table, WRITTEN, 20)


def test_two_selects_at_once_fail():
    table, _ = frame_table(WRITTEN)
    table["sel_index"] = table["sel_index"] * 1.5
    with pytest.raises(MeasureError):
        frame_figures(table, WRITTEN, 20)
