import copy
import math
from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError
from model import frames, parameters
from model.port import error_pct, noise_uv, reset_remainder, settle, share, written_level

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture
def ideal():
    return parameters.load(CASES / "ideal.json")


def fast_core(ideal):
    return copy.deepcopy(ideal.core["fast"])


# SETTLING

def test_single_pole_of_known_time_constant(ideal):
    # a margin of 90 degrees leaves one pole at the crossover: tau = 1 / (2 pi 100 MHz) = 1.59 ns
    core = fast_core(ideal)
    tau = 1 / (2 * math.pi * 100e6)
    output = settle(core, np.array([0.0]), np.array([0.1]), [tau, 3 * tau])[:, 0]
    assert output[0] == pytest.approx(0.1 * (1 - math.exp(-1)), rel=0.01)
    assert output[1] == pytest.approx(0.1 * (1 - math.exp(-3)), rel=0.01)


def test_pure_slew_in_each_direction(ideal):
    core = fast_core(ideal)
    core.slew_up_v_per_s, core.slew_down_v_per_s = 100e6, 200e6
    up = settle(core, np.array([-1.0]), np.array([1.0]), [5e-9])[0, 0]
    down = settle(core, np.array([1.0]), np.array([-1.0]), [5e-9])[0, 0]
    assert up == pytest.approx(-1.0 + 0.5, abs=0.01)
    assert down == pytest.approx(1.0 - 1.0, abs=0.01)


def test_slew_rates_in_both_orders(ideal):
    core = fast_core(ideal)
    for up_rate, down_rate in ((100e6, 300e6), (300e6, 100e6)):
        core.slew_up_v_per_s, core.slew_down_v_per_s = up_rate, down_rate
        up = settle(core, np.array([-1.0]), np.array([1.0]), [2e-9])[0, 0] + 1.0
        down = 1.0 - settle(core, np.array([1.0]), np.array([-1.0]), [2e-9])[0, 0]
        assert up / down == pytest.approx(up_rate / down_rate, rel=0.02)


def test_delay_holds_the_output(ideal):
    core = fast_core(ideal)
    core.delay_s = 3e-9
    output = settle(core, np.array([0.0]), np.array([1.0]), [2.9e-9, 3e-9 + 1.59e-9])[:, 0]
    assert output[0] == 0.0
    assert output[1] == pytest.approx(1 - math.exp(-1), rel=0.02)


# CHARGE SHARING AND INJECTION

def test_charge_sharing_ratio(ideal):
    storage, bus, core, _ = ideal.mode("fast")
    level = share(storage, bus, core, np.array([1.0]), np.array([0.0]))[0]
    assert level == pytest.approx(4.0 / (4.0 + 0.4 + 0.1), rel=1e-6)


def test_reset_remainder_takes_the_side(ideal):
    bus = copy.deepcopy(ideal.bus)
    bus.residue_up, bus.residue_down = 0.01, 0.002
    assert reset_remainder(bus, np.array([1.0, -1.0])).tolist() == pytest.approx([0.01, -0.002])


def test_injection_that_flips_sign(ideal):
    storage, bus, core, _ = ideal.mode("fast")
    storage = copy.deepcopy(storage)
    storage.write_error_v = np.array([2e-3, -2e-3])
    storage.read_charge_c = np.array([-4.5e-15, 4.5e-15])
    assert written_level(storage, np.array([-1.3, 0.0, 1.3])).tolist() == pytest.approx([-1.298, 0.0, 1.298])
    # 4.5 fC on 4.5 pF of cell and bus is 1 mV, with the sign of the stored level
    low, high = share(storage, bus, core, np.array([-1.0, 1.0]), np.array([0.0, 0.0]))
    ratio = 4.0 / 4.5
    assert low == pytest.approx(-ratio - 1e-3 / 1.3, abs=2e-5)
    assert high == pytest.approx(ratio + 1e-3 / 1.3, abs=2e-5)


# FIGURES

def test_error_in_percent_of_full_scale():
    assert error_pct(1.0 + 0.0026 * 0.9, 1.0, 0.9) == pytest.approx(0.1)
    assert error_pct(1.0 - 0.0026 * 0.9, 1.0, 0.9) == pytest.approx(-0.1)


def test_noise_adds_the_sampled_kt_over_c(ideal):
    storage, bus, core, _ = ideal.mode("fast")
    gain = 4.0 / 4.5
    kelvin = 300.15
    cell = gain * math.sqrt(1.380649e-23 * kelvin / 4e-12)
    reset = (1 - gain) * math.sqrt(1.380649e-23 * kelvin / 0.5e-12)
    expected = 1e6 * math.sqrt(100e-6 ** 2 + cell ** 2 + reset ** 2)
    assert noise_uv(100e-6, storage, bus, core, 27.0) == pytest.approx(expected, rel=1e-6)
    assert noise_uv(100e-6, storage, bus, core, 27.0) == pytest.approx(104.5, abs=0.2)


def test_ideal_port_settles_every_slot(ideal):
    figures = frames.slot_changes(ideal)
    assert figures["gain"] == pytest.approx(4.0 / 4.5, rel=1e-4)
    assert figures["error_pct"] < 1e-3


def test_history_of_a_residue_above_vmid(ideal):
    # 1% of a bus above vmid survives the reset: the +FS reference reads high and the -FS cell
    # after it too, while the -FS reference and the +FS cell after -FS do not
    ideal.bus.residue_up = 0.01
    figures = frames.slot_changes(ideal)
    ratio = 4.0 / 4.5
    expected = 0.01 * 1.3 * ratio * (0.5 / 4.5) / ratio / 2.6 * 100
    assert figures["error_up_pct"] == pytest.approx(-expected, rel=0.02)
    assert figures["error_down_pct"] == pytest.approx(expected, rel=0.02)


def test_memory_charge_of_the_change_down(ideal):
    # in+ takes 4.5 fC more than its equilibrium after a +FS slot: the -FS cell after it reads
    # 1 mV low on 4.5 pF of cell and bus, the reference after -FS does not
    for mode in ("fast", "slow"):
        ideal.core[mode].memory_levels_v = np.array([-1.3, 1.3]) * 4.0 / 4.5
        ideal.core[mode].memory_charge_c = np.array([0.0, 0.0, 4.5e-15, 0.0])
    figures = frames.slot_changes(ideal)
    assert figures["error_down_pct"] == pytest.approx(-1e-3 / (4.0 / 4.5) / 2.6 * 100, rel=0.02)
    assert figures["error_up_pct"] == pytest.approx(0, abs=1e-3)


def test_linearity_of_a_bend_at_the_bottom(ideal):
    # the output falls below the line from the fourth level down, 0.1% of full scale at the first
    ratio = 4.0 / 4.5
    first, last, bend = -1.3 * ratio, 1.3 * ratio, ratio * (-1.3 + 2.6 * 3 / 31)
    low_first = 0.0026 * ratio
    low_end = low_first * (bend + 1.5) / (bend - first)
    for mode in ("fast", "slow"):
        ideal.core[mode].transfer_in_v = np.array([-1.5, bend, 1.5])
        ideal.core[mode].transfer_out_v = np.array([-1.5 - low_end, bend, 1.5])
    figures = frames.linearity(ideal)
    assert figures["deviation_pct"] == pytest.approx(0.1 * (last - bend) / (last - first), rel=0.01)


def test_random_frames_are_repeatable(ideal):
    ideal.bus.residue_up = ideal.bus.residue_down = 0.01
    first = frames.random_frames(ideal, "fast", 20)
    second = frames.random_frames(ideal, "fast", 20)
    assert first == second
    assert first["worst_pct"] > first["slot_median_pct"] > 0


# PARAMETER FILE

def test_missing_parameter_fails():
    with pytest.raises(MeasureError, match="storage: missing cs_f"):
        parameters.load(CASES / "no_cs.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(MeasureError, match="not a parameter file"):
        parameters.load(CASES / "garbled.json")


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such parameter file"):
        parameters.load(tmp_path / "none.json")


def test_parameter_file_round_trip(ideal, tmp_path):
    parameters.save(ideal, tmp_path / "again.json")
    again = parameters.load(tmp_path / "again.json")
    assert again.storage.cs_f == ideal.storage.cs_f
    assert again.core["slow"].transfer_out_v.tolist() == ideal.core["slow"].transfer_out_v.tolist()
