import numpy as np
import pytest

from measure.startup import disabled_figures, run_figures, startup_figures
from measure.waves import MeasureError

STEP = 2e-9
BASES = {"supply_current": 1.5e-3, "bias1": 10e-6, "bias2": 10e-6, "bias3": 10e-6, "bias4": 10e-6}


def startup_table(taus, end=21.1e-6, disabled=None, pin=(1.95, 1.95), enable_fall=10.1e-6):
    """Enable rises at 0.1 us (fast) and 11.1 us (slow); mode changes at 5.1 and 16.1 us. disabled
    sets a current's level while disabled, pin the pin voltage (enabled, disabled)."""
    disabled = disabled or {}
    time = np.arange(0, end, STEP)
    enable = np.where((time > 0.1e-6) & (time < enable_fall) | (time > 11.1e-6), 1.2, 0.0)
    slow = np.where((time > 5.1e-6) & (time < 16.1e-6), 1.2, 0.0)
    table = {"time": time, "enable_in": enable, "slow_in": slow, "logic": np.full_like(time, 1.2),
             "pin": np.where(enable > 0.6, pin[0], pin[1])}
    edges = [0.1e-6, 5.1e-6, enable_fall, 11.1e-6, 16.1e-6]
    for name, base in BASES.items():
        off = disabled.get(name, base * 1e-4)
        signal = np.full_like(time, off)
        for number, edge in enumerate(edges):
            target = {0: base, 1: base / 2, 2: off, 3: base / 2, 4: base}[number]
            tau = taus.get((name, number), 50e-9)
            after = time >= edge
            start = np.interp(edge, time, signal)
            signal[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
        table[name] = signal
    return table


def write_table(path, table, drop=None, garble=None):
    names = ["time"] + [name for name in table if name not in ("time", drop)]
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


# SETTLING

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


# DISABLED STATE

def test_disabled_currents_each_line():
    levels = {"supply_current": 0.4e-6, "bias1": 1e-9, "bias2": 2e-9, "bias3": -3e-9, "bias4": 4e-9}
    figures = disabled_figures(startup_table({}, disabled=levels))
    assert figures["disabled_supply_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["disabled_bias1_ua"] == pytest.approx(0.001, rel=1e-3)
    assert figures["disabled_bias2_ua"] == pytest.approx(0.002, rel=1e-3)
    assert figures["disabled_bias3_ua"] == pytest.approx(-0.003, rel=1e-3)
    assert figures["disabled_bias4_ua"] == pytest.approx(0.004, rel=1e-3)


def test_disabled_current_read_late_in_the_stretch():
    # a line that settles slowly after enable falls still carries 1.7% of its 5 uA 200 ns before the rise
    figures = disabled_figures(startup_table({("bias2", 2): 200e-9}, disabled={"bias2": 0.0}))
    late = 5.0 * np.exp(-np.array([0.798e-6, 0.998e-6]) / 200e-9)
    assert late[1] < figures["disabled_bias2_ua"] < late[0]


def test_pin_voltage_while_disabled():
    figures = disabled_figures(startup_table({}, pin=(1.96, 0.2)))
    assert figures["disabled_iref_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["enabled_iref_v"] == pytest.approx(1.96, rel=1e-3)
    assert figures["iref_step_mv"] == pytest.approx(1760, rel=1e-3)


def test_short_disabled_stretch_fails():
    with pytest.raises(MeasureError, match="shorter than"):
        disabled_figures(startup_table({}, enable_fall=11.0e-6))


def test_run_without_disabled_stretch_fails():
    table = startup_table({})
    table["enable_in"] = np.where(table["time"] > 0.1e-6, 1.2, 0.0)
    with pytest.raises(MeasureError, match="no enable fall"):
        disabled_figures(table)


# RUN TABLE

def test_run_table_gives_every_figure(tmp_path):
    path = tmp_path / "startup.txt"
    write_table(path, startup_table({}, disabled={"bias4": 5e-9}))
    figures = run_figures(path)
    assert figures["settle_ns"] == pytest.approx(50 * np.log(100), rel=0.05)
    assert figures["disabled_bias4_ua"] == pytest.approx(0.005, rel=1e-3)


def test_run_table_without_pin_fails(tmp_path):
    path = tmp_path / "startup.txt"
    write_table(path, startup_table({}), drop="pin")
    with pytest.raises(MeasureError, match="missing columns pin"):
        run_figures(path)


def test_garbled_run_table_fails(tmp_path):
    path = tmp_path / "startup.txt"
    write_table(path, startup_table({}), garble=100)
    with pytest.raises(MeasureError, match=":101:"):
        run_figures(path)


def test_missing_run_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        run_figures(tmp_path / "startup.txt")
