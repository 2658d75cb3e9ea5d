from pathlib import Path

import numpy as np
import pytest

from measure.read_loop import LEVELS, loop_figures, middlebrook, split_gates
from measure.stability import MODES, margins
from measure.waves import MeasureError
from tests.synthetic import write_table

CASES = Path(__file__).parent / "cases" / "read_loop"
FREQUENCY = np.logspace(3, np.log10(3e9), 131)


def device_lines(text, cell):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return {line.split()[0]: line.split() for line in lines[start + 1:end] if line[:1] in "XC"}


# THE BREAK

def test_pair_gates_move_and_nothing_else():
    text, moved = split_gates((CASES / "core.spice").read_text())
    assert moved == 2
    assert text.splitlines()[0].split() == [".subckt", "driver_core_break", "inp", "out", "vmid", "hold", "hold_b",
                                            "ib1", "ib2", "ib3", "ib4", "vdd", "vss", "inn", "inn_gate"]
    devices = device_lines(text, "driver_core_break")
    assert devices["X0"][1:5] == ["fold_p_left", "inn_gate", "xinput_tail_p", "xinput_tail_p"]
    # the continuation line is kept with its device
    assert devices["X1"][1:5] == ["xinput_tail_n", "inn_gate", "fold_n_left", "vss"] and "w=4.6u" in devices["X1"]
    # the switch, the booster's source, a resistor's terminal and the wire stay on the driving side
    assert devices["X2"][1:5] == ["inn", "hold_b", "out", "vss"]
    assert devices["X3"][1:5] == ["xinput_boost_n", "inp", "inn", "vss"]
    assert devices["X5"][1:3] == ["net_1", "inn"]
    assert devices["Cw0"][1:3] == ["fold_n_left", "inn"]
    assert "level_shifter" not in text


def test_no_gate_on_the_net_fails():
    with pytest.raises(MeasureError, match="no MOS gate"):
        split_gates((CASES / "core.spice").read_text(), net="fold_n_left")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="0 subcircuits"):
        split_gates((CASES / "core.spice").read_text(), cell="nokit_core")


def test_net_that_is_a_pin_fails():
    with pytest.raises(MeasureError, match="already a pin"):
        split_gates((CASES / "core.spice").read_text(), net="inp")


def test_gate_net_already_in_the_cell_fails():
    text = (CASES / "core.spice").read_text().replace("X4 fold_p_right inp", "X4 fold_p_right inn_gate")
    with pytest.raises(MeasureError, match="already a net"):
        split_gates(text)


def test_unterminated_cell_fails():
    text = (CASES / "core.spice").read_text().split(".ends")[0]
    with pytest.raises(MeasureError, match="no .ends"):
        split_gates(text)


# THE LOOP

def driving_and_receiving(frequency, gain, first, second, source, capacitance):
    """Injection ratios of a break between a driver of open-loop gain A and source impedance Zs and a
    receiving side of capacitance C, and the loop gain T = A Zin / (Zin + Zs) of the closed loop."""
    s = 2j * np.pi * frequency
    amplifier = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    receiving = 1 / (s * capacitance)
    voltage = amplifier + source / receiving
    current = (1 + amplifier) * receiving / source
    return voltage, current, amplifier * receiving / (receiving + source)


def test_middlebrook_recovers_the_loop_where_one_injection_does_not():
    voltage, current, loop = driving_and_receiving(FREQUENCY, 3e3, 3e4, 2e8, 2e3, 1e-12)
    combined = middlebrook(voltage, current)
    assert np.allclose(combined, loop, rtol=1e-9)
    true_margin = margins(FREQUENCY, loop.real, loop.imag)[1]
    voltage_margin = margins(FREQUENCY, voltage.real, voltage.imag)[1]
    assert margins(FREQUENCY, combined.real, combined.imag)[1] == pytest.approx(true_margin, abs=0.01)
    # the voltage run alone reads high, by more than a degree here
    assert voltage_margin - true_margin > 1


def test_middlebrook_with_an_ideal_receiver_is_the_voltage_ratio():
    voltage = np.array([100 + 0j, 2 - 1j])
    assert np.allclose(middlebrook(voltage, np.full(2, 1e15 + 0j)), voltage, rtol=1e-9)


def write_case(folder, mode, level, second, source=2e3):
    voltage, current, _ = driving_and_receiving(FREQUENCY, 3e3, 3e4, second, source, 1e-12)
    write_table(folder / f"voltage_{mode}_{level}.txt", {"frequency": FREQUENCY, "voltage_re": voltage.real, "voltage_im": voltage.imag})
    write_table(folder / f"current_{mode}_{level}.txt", {"frequency": FREQUENCY, "current_re": current.real, "current_im": current.imag})


def test_least_margin_in_both_orders(tmp_path):
    for worst in ("fast_plus_150mv", "slow_low"):
        for mode in MODES:
            for level in LEVELS:
                write_case(tmp_path, mode, level, 1.5e8 if f"{mode}_{level}" == worst else 6e8)
        figures = loop_figures(tmp_path)
        assert figures["pm_min_deg"] == pytest.approx(figures[f"pm_{worst}_deg"])
        others = [value for name, value in figures.items() if name.startswith("pm_") and name not in ("pm_min_deg", f"pm_{worst}_deg")]
        assert figures["pm_min_deg"] < min(others) - 5
        written = np.loadtxt(tmp_path / f"loop_{worst.split('_')[0]}_{worst.split('_', 1)[1]}.txt", skiprows=1)
        assert margins(written[:, 0], written[:, 1], written[:, 2])[1] == pytest.approx(figures["pm_min_deg"])


def test_combined_margin_is_the_true_one(tmp_path):
    for mode in MODES:
        for level in LEVELS:
            write_case(tmp_path, mode, level, 2e8)
    _, _, loop = driving_and_receiving(FREQUENCY, 3e3, 3e4, 2e8, 2e3, 1e-12)
    assert loop_figures(tmp_path)["pm_min_deg"] == pytest.approx(margins(FREQUENCY, loop.real, loop.imag)[1], abs=0.01)


def test_missing_current_run_fails(tmp_path):
    for mode in MODES:
        for level in LEVELS:
            write_case(tmp_path, mode, level, 6e8)
    (tmp_path / "current_slow_plus_250mv.txt").unlink()
    with pytest.raises(MeasureError, match="current_slow_plus_250mv.txt: no such file"):
        loop_figures(tmp_path)


def test_runs_at_different_frequencies_fail(tmp_path):
    for mode in MODES:
        for level in LEVELS:
            write_case(tmp_path, mode, level, 6e8)
    voltage, _, _ = driving_and_receiving(FREQUENCY, 3e3, 3e4, 6e8, 2e3, 1e-12)
    write_table(tmp_path / "voltage_fast_mid.txt", {"frequency": FREQUENCY * 1.01, "voltage_re": voltage.real, "voltage_im": voltage.imag})
    with pytest.raises(MeasureError, match="different frequencies"):
        loop_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    for mode in MODES:
        for level in LEVELS:
            write_case(tmp_path, mode, level, 6e8)
    (tmp_path / "voltage_fast_low.txt").write_text("frequency voltage_re voltage_im\n1e3 2 x\n1e4 2 0\n")
    with pytest.raises(MeasureError, match="voltage_fast_low.txt:2"):
        loop_figures(tmp_path)
