import numpy as np
import pytest

from measure.startup import startup_figures
from measure.waves import MeasureError

STEP = 2e-9


def startup_table(taus, end=21.1e-6):
    """Enable rises at 0.1 us (fast) and 11.1 us (slow); mode changes at 5.1 and 16.1 us."""
    time = np.arange(0, end, STEP)
    enable = np.where((time > 0.1e-6) & (time < 10.1e-6) | (time > 11.1e-6), 1.2, 0.0)
    slow = np.where((time > 5.1e-6) & (time < 16.1e-6), 1.2, 0.0)
    table = {"time": time, "enable_in": enable, "slow_in": slow, "logic": np.full_like(time, 1.2)}
    edges = [0.1e-6, 5.1e-6, 10.1e-6, 11.1e-6, 16.1e-6]
    for name, base in (("supply_current", 1.5e-3), ("bias1", 10e-6), ("bias2", 10e-6), ("bias3", 10e-6), ("bias4", 10e-6)):
        signal = np.full_like(time, base * 1e-4)
        level = base * 1e-4
        for number, edge in enumerate(edges):
            target = {0: base, 1: base / 2, 2: base * 1e-4, 3: base / 2, 4: base}[number]
            tau = taus.get((name, number), 50e-9)
            after = time >= edge
            start = np.interp(edge, time, signal)
            signal[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
        table[name] = signal
    return table


def test_fast_settling_is_short():
    figures = startup_figures(startup_table({}))
    # 1% of the change after exp(-t/tau) needs tau ln(100), 230 ns at 50 ns
    assert figures["settle_ns"] == pytest.approx(50 * np.log(100), rel=0.05)


def test_worst_event_in_both_orders():
    slow_first = startup_figures(startup_table({("bias2", 0): 200e-9, ("bias3", 3): 100e-9}))
    slow_last = startup_figures(startup_table({("bias2", 0): 100e-9, ("bias3", 3): 200e-9}))
    assert slow_first["settle_ns"] == pytest.approx(200 * np.log(100), rel=0.05)
    assert slow_last["settle_ns"] == pytest.approx(200 * np.log(100), rel=0.05)


def test_four_events_are_judged():
    figures = startup_figures(startup_table({}))
    assert sorted(name for name in figures if name.startswith("settle") and name != "settle_ns") == [
        "settle1_ns", "settle2_ns", "settle3_ns", "settle4_ns"]


def test_supply_current_counts():
    figures = startup_figures(startup_table({("supply_current", 1): 300e-9}))
    assert figures["settle2_ns"] == pytest.approx(300 * np.log(100), rel=0.05)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="run ends"):
        startup_figures(startup_table({}, end=18e-6))
