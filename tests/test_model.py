import copy
import math
from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError
from model import fit, frames, parameters
from model.bench import agreement
from model.port import error_pct, held_output, noise_uv, reset_remainder, settle, share, written_level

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


def test_hold_moves_the_output_toward_the_middle(ideal):
    core = fast_core(ideal)
    core.hold_levels_v = np.array([-1.1, 1.1])
    core.hold_output_v = np.array([-0.8, 0.9])
    assert held_output(core, np.array([-1.1, 1.1, 0.0])).tolist() == pytest.approx([-0.8, 0.9, 0.05])


def test_change_starts_from_the_held_output(ideal):
    # At 40 V/us the output slews 0.972 V in the 24.3 ns from the bus edge to the end of slot 0 and
    # 0.76 V in the 19 ns to the sampling instant. If the hold keeps it, the up change starts from
    # -0.972 V; if the hold takes it to mid-scale, from 0.
    for mode in ("fast", "slow"):
        ideal.core[mode].slew_up_v_per_s = ideal.core[mode].slew_down_v_per_s = 40e6
    moved = copy.deepcopy(ideal)
    for mode in ("fast", "slow"):
        moved.core[mode].hold_output_v = np.array([0.0, 0.0])
    ratio = 4.0 / 4.5
    target = 1.3 * ratio
    stays = frames.slot_changes(ideal)["error_up_pct"]
    held = frames.slot_changes(moved)["error_up_pct"]
    assert stays == pytest.approx((-0.972 + 0.76 - target) / ratio / 2.6 * 100, rel=0.01)
    assert held == pytest.approx((0.76 - target) / ratio / 2.6 * 100, rel=0.01)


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


# AGREEMENT

def test_agreement_is_the_larger_change(ideal):
    # the up change decides: a model whose up change has the wrong sign is 0.201 off, though its
    # worse change (0.194 against 0.227) agrees within 0.033
    model = {"error_up_pct": -0.169, "error_down_pct": 0.194}
    transistors = {"error_up_pct": 0.032, "error_down_pct": 0.227}
    figures = agreement(model, transistors)
    assert figures["delta_up_pct"] == pytest.approx(0.201)
    assert figures["delta_down_pct"] == pytest.approx(0.033)
    assert figures["delta_pct"] == pytest.approx(0.201)


def test_agreement_when_the_down_change_decides():
    figures = agreement({"error_up_pct": 0.05, "error_down_pct": 0.524},
                        {"error_up_pct": 0.10, "error_down_pct": 0.209})
    assert figures["delta_up_pct"] == pytest.approx(0.05)
    assert figures["delta_pct"] == pytest.approx(0.315)


def test_agreement_without_a_change_fails():
    with pytest.raises(MeasureError, match="error_up_pct"):
        agreement({"error_down_pct": 0.1}, {"error_up_pct": 0.0, "error_down_pct": 0.1})
    with pytest.raises(MeasureError, match="not a number"):
        agreement({"error_up_pct": math.nan, "error_down_pct": 0.1}, {"error_up_pct": 0.0, "error_down_pct": 0.1})


# FIT OF THE CORE STEP DECK

VMID = 1.65
HOLD_S, SLOT_S = 38.1e-9, 28.1e-9
STEP_BLOCK = fit.BlockTiming(hold_width_s=2.35e-9, edge_at_s=3.7e-9, reset_open_s=3.1e-9, sample_s=22.7e-9)
BUS_LEVELS_V = (1.15, 1.15, -1.16, -1.16)       # after changes (low, high), (high, high), (high, low), (low, low)


def write_step(folder, output=None, current=None, bus=None):
    """A core step table of four changes; each argument gives a column as a function of time."""
    time = np.arange(0, HOLD_S + 4 * SLOT_S, 0.02e-9)
    columns = {"time": time, "output": np.full_like(time, VMID), "input": np.full_like(time, VMID),
               "inp_current": np.zeros_like(time)}
    for name, make in (("output", output), ("inp_current", current), ("input", bus)):
        if make is not None:
            columns[name] = make(time)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "step_fast.txt", rows, header=" ".join(names), comments="")
    (folder / "step_fast_times.txt").write_text(f"hold_s = {HOLD_S}\nwindow_s = {SLOT_S}\n")


def bus_levels(time):
    levels = np.full_like(time, VMID - 1.16)
    for index, level in enumerate(BUS_LEVELS_V):
        hold = HOLD_S + index * SLOT_S
        levels = np.where(time >= hold + STEP_BLOCK.edge_at_s, VMID + level, levels)
    return levels


def test_memory_charge_of_each_change(tmp_path, ideal):
    # in+ draws its equilibrium charge at 0.1 pF plus 3, -2, -7 and 5 fC, in one 1 ns pulse after
    # each reset opens; the fit returns them by change, in the order (low, low), (low, high),
    # (high, low), (high, high)
    excess = (3e-15, -2e-15, -7e-15, 5e-15)

    def current(time):
        flow = np.zeros_like(time)
        for index, level in enumerate(BUS_LEVELS_V):
            start = HOLD_S + index * SLOT_S + STEP_BLOCK.reset_open_s + 1e-9
            pulse = (time >= start) & (time < start + 1e-9)
            flow[pulse] += (0.1e-12 * level + excess[index]) / (pulse.sum() * (time[1] - time[0]))
        return flow

    write_step(tmp_path, current=current, bus=bus_levels)
    core = fit.memory_fit(tmp_path, "fast", VMID, fast_core(ideal), STEP_BLOCK)
    assert (core.memory_charge_c * 1e15).tolist() == pytest.approx([5, 3, -7, -2], abs=0.05)
    assert core.memory_levels_v.tolist() == pytest.approx([-1.16, 1.15])


def test_memory_of_a_change_that_never_arrives_fails(tmp_path, ideal):
    def stuck(time):
        return np.where(time > HOLD_S + 2 * SLOT_S, VMID + 0.2, bus_levels(time))

    write_step(tmp_path, bus=stuck)
    with pytest.raises(MeasureError, match="change 3 reads"):
        fit.memory_fit(tmp_path, "fast", VMID, fast_core(ideal), STEP_BLOCK)


def step_output(starts, rates, late_s=0.0):
    """Output that the hold moves from each previous level to starts[k] by the bus edge, then
    ramps at rates[k] to the new level from late_s after the edge."""
    levels = (-1.16,) + BUS_LEVELS_V

    def output(time):
        trace = np.full_like(time, VMID + levels[0])
        for index in range(4):
            hold = HOLD_S + index * SLOT_S
            edge = hold + STEP_BLOCK.edge_at_s
            before, after = levels[index], levels[index + 1]
            held = before + (starts[index] - before) * np.clip((time - hold) / STEP_BLOCK.edge_at_s, 0, 1)
            ramp = starts[index] + np.sign(after - starts[index]) * rates[index] * np.maximum(time - edge - late_s, 0)
            moving = np.clip(ramp, min(starts[index], after), max(starts[index], after))
            trace = np.where(time >= hold, VMID + np.where(time < edge, held, moving), trace)
        return trace

    return output


def test_hold_start_and_slew_rates_of_the_changes(tmp_path, ideal):
    # the hold takes the output 0.3 V toward mid-scale from below and 0.1 V from above; the up
    # change ramps at 300 V/us and the down change at 200 V/us
    write_step(tmp_path, output=step_output((-0.86, 1.05, 1.05, -0.86), (300e6, 100e6, 200e6, 100e6)))
    core = fit.step_fit(tmp_path, "fast", VMID, fast_core(ideal), STEP_BLOCK)
    assert core.hold_levels_v.tolist() == pytest.approx([-1.16, 1.15], abs=1e-3)
    assert core.hold_output_v.tolist() == pytest.approx([-0.86, 1.05], abs=1e-3)
    assert core.slew_up_v_per_s == pytest.approx(300e6, rel=0.01)
    assert core.slew_down_v_per_s == pytest.approx(200e6, rel=0.01)


def test_delay_follows_a_late_start(tmp_path, ideal):
    # the same ramps 2 ns later; the delay may also come out negative, so its difference is checked
    delays = []
    for late in (0.0, 2e-9):
        write_step(tmp_path, output=step_output((-0.86, 1.05, 1.05, -0.86), (300e6, 100e6, 200e6, 100e6), late))
        delays.append(fit.step_fit(tmp_path, "fast", VMID, fast_core(ideal), STEP_BLOCK).delay_s)
    assert delays[1] - delays[0] == pytest.approx(2e-9, abs=0.05e-9)


def test_step_table_without_its_times_fails(tmp_path, ideal):
    write_step(tmp_path, output=step_output((-0.86, 1.05, 1.05, -0.86), (300e6, 100e6, 200e6, 100e6)))
    (tmp_path / "step_fast_times.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        fit.step_fit(tmp_path, "fast", VMID, fast_core(ideal), STEP_BLOCK)


def test_input_capacitance_from_the_ramp(tmp_path):
    # the bus ramps at 16 V/us over 200 ns; in+ takes 0.2 pF below vmid and 0.3 pF above
    start, stop = 20e-9, 180e-9
    time = np.arange(0, 200e-9, 0.05e-9)
    level = -1.28 + 16e6 * np.clip(time - start, 0, stop - start)
    current = np.where((time > start) & (time < stop), np.where(level < 0, 0.2e-12, 0.3e-12) * 16e6, 0.0)
    rows = np.column_stack([time, VMID + level, current])
    np.savetxt(tmp_path / "step_fast.txt", rows, header="time input inp_current", comments="")
    (tmp_path / "step_fast_times.txt").write_text(f"ramp_start_s = {start}\nramp_end_s = {stop}\n")
    levels, capacitance = fit.input_capacitance_fit(tmp_path, VMID)
    assert levels.tolist() == list(fit.INPUT_LEVELS_V)
    expected = [0.2e-12 if value < 0 else 0.3e-12 for value in fit.INPUT_LEVELS_V]
    assert capacitance.tolist() == pytest.approx(expected, rel=1e-3)

    # a ramp that stops short of the top level
    level = np.minimum(level, 0.9)
    np.savetxt(tmp_path / "step_fast.txt", np.column_stack([time, VMID + level, current]), header="time input inp_current",
               comments="")
    with pytest.raises(MeasureError):
        fit.input_capacitance_fit(tmp_path, VMID)


def test_idle_bus_of_the_step_deck(tmp_path):
    (tmp_path / "cell_scalars.txt").write_text("cbus_bench_f = 5e-13\ncbus_node_f = 5.05e-13\n")
    assert fit.idle_bus_f(tmp_path) == pytest.approx(100e-15 + 27 * 5e-15)
    (tmp_path / "cell_scalars.txt").write_text("cbus_bench_f = 5e-13\n")
    with pytest.raises(MeasureError, match="no cbus_node_f line"):
        fit.idle_bus_f(tmp_path)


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
