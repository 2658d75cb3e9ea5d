"""Parameters of the port model from the block runs of one corner."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.noise import read_values
from measure.stability import margins
from measure.waves import MeasureError, crossings, read_table
from model.parameters import Parameters
from model.port import Bus, Core, Storage, Timing, charge, settle

MODES = ("fast", "slow")
LOOP_LEVELS = {
    "fast": {"minus_1210mv": -1.21, "minus_600mv": -0.6, "mid": 0.0, "plus_600mv": 0.6, "plus_1210mv": 1.21},
    "slow": {"minus_1210mv": -1.21, "mid": 0.0, "plus_1210mv": 1.21},
}
SLOT_S = {"fast": 28.1e-9, "slow": 56.2e-9}
SAMPLE_S = {"fast": 20e-9, "slow": 40e-9}
INPUT_LEVELS_V = (-1.1, -0.8, -0.5, -0.25, 0.0, 0.25, 0.5, 0.8, 1.1)


def value(values, name, path):
    if name not in values:
        raise MeasureError(f"{path}: no {name} line")
    number = values[name]
    if not math.isfinite(number):
        raise MeasureError(f"{path}: {name} is not a number")
    return number


# CORE

def loop_fit(folder, mode):
    """Crossover and phase margin of the follower loop at each level."""
    levels, crossover, margin = [], [], []
    for name, level in LOOP_LEVELS[mode].items():
        table = read_table(Path(folder) / f"loop_{mode}_{name}.txt", ("frequency", "loop_re", "loop_im"))
        frequency, phase_margin, _ = margins(table["frequency"], table["loop_re"], table["loop_im"])
        levels.append(level)
        crossover.append(frequency)
        margin.append(phase_margin)
    return np.array(levels), np.array(crossover), np.array(margin)


def transfer_fit(folder, mode, vmid):
    table = read_table(Path(folder) / f"transfer_{mode}.txt", ("input", "output"))
    order = np.argsort(table["input"])
    return table["input"][order] - vmid, table["output"][order] - vmid


def input_capacitance_fit(folder, vmid):
    """in+ capacitance of the closed follower from its current on a slow ramp of the bus."""
    path = Path(folder) / "step_fast.txt"
    table = read_table(path, ("time", "input", "inp_current"))
    times = read_values(Path(folder) / "step_fast_times.txt")
    start = value(times, "ramp_start_s", path) + 5e-9
    stop = value(times, "ramp_end_s", path) - 5e-9
    inside = (table["time"] > start) & (table["time"] < stop)
    if inside.sum() < 20:
        raise MeasureError(f"{path}: fewer than 20 points on the ramp")
    time, level, current = table["time"][inside], table["input"][inside] - vmid, table["inp_current"][inside]
    rate = np.gradient(level, time)
    if np.any(rate <= 0):
        raise MeasureError(f"{path}: the bus does not rise steadily on the ramp")
    capacitance = current / rate
    values = []
    for target in INPUT_LEVELS_V:
        near = np.abs(level - target) < 0.05
        if not near.any():
            raise MeasureError(f"{path}: the ramp does not reach {target:+.2f} V")
        values.append(float(np.median(capacitance[near])))
    return np.array(INPUT_LEVELS_V), np.array(values)


# the core step deck's sequence from an idle port: the slot bench's cells -FS, +FS, +FS, -FS, -FS
STEP_LEVELS_V = (-1.17, 1.17, 1.17, -1.17, -1.17)


def step_times(folder, mode):
    """Hold rise of each of the four changes in the core step deck, and the slot length."""
    path = Path(folder) / f"step_{mode}_times.txt"
    times = read_values(path)
    first, window = value(times, "hold_s", path), value(times, "window_s", path)
    return [first + index * window for index in range(4)], window


def step_fit(folder, mode, vmid, core, block):
    """Output at the bus edge after the hold, slew rates (20 to 80 %) of the full-scale changes, and
    the delay that puts the model's half-way point where the transistors' is."""
    path = Path(folder) / f"step_{mode}.txt"
    table = read_table(path, ("time", "output", "input"))
    time, output = table["time"], table["output"] - vmid
    holds, window = step_times(folder, mode)
    previous, started = [], []
    for hold in holds:
        previous.append(float(np.interp(hold, time, output)))
        started.append(float(np.interp(hold + block.edge_at_s, time, output)))
    lows = [index for index, level in enumerate(previous) if level < 0]
    highs = [index for index, level in enumerate(previous) if level > 0]
    if not lows or not highs:
        raise MeasureError(f"{path}: the changes do not start from both ends of the range")
    core.hold_levels_v = np.array([np.mean([previous[index] for index in group]) for group in (lows, highs)])
    core.hold_output_v = np.array([np.mean([started[index] for index in group]) for group in (lows, highs)])

    rates, halves = {}, {}
    for name, index in (("up", 0), ("down", 2)):
        edge = holds[index] + block.edge_at_s
        before = started[index]
        after = float(np.interp(holds[index] + window - 0.5e-9, time, output))
        step = after - before
        if abs(step) < 1.0:
            raise MeasureError(f"{path}: the {name} change moves the output by only {step:.3f} V")
        window_mask = time >= edge
        marks = {}
        for share in (0.2, 0.5, 0.8):
            found = crossings(time[window_mask], output[window_mask], before + share * step, rising=step > 0)
            if not len(found):
                raise MeasureError(f"{path}: the {name} change never reaches {share:.0%}")
            marks[share] = found[0] - edge
        rates[name] = 0.6 * abs(step) / (marks[0.8] - marks[0.2])
        halves[name] = (marks[0.5], before, after)
    core.slew_up_v_per_s, core.slew_down_v_per_s = rates["up"], rates["down"]

    # The output starts faster than its slew rate while the hold releases, so the delay can be negative.
    core.delay_s = 0.0
    delays = []
    for name, (half, before, after) in halves.items():
        grid = np.arange(0, 40e-9, 0.05e-9)
        trace = settle(core, np.array([before]), np.array([after]), grid)[:, 0]
        found = crossings(grid, trace, 0.5 * (before + after), rising=after > before)
        if not len(found):
            raise MeasureError(f"model step {name} never reaches half-way")
        delays.append(half - found[0])
    core.delay_s = float(np.mean(delays))
    return core


def memory_fit(folder, mode, vmid, core, block):
    """Charge that in+ draws from the bus between the reset's opening and the sampling instant,
    beyond what its equilibrium at the new level needs, after each of the four changes."""
    path = Path(folder) / f"step_{mode}.txt"
    table = read_table(path, ("time", "input", "inp_current"))
    time, current = table["time"], table["inp_current"]
    drawn = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    holds, _ = step_times(folder, mode)
    levels, memory = [], {}
    for index, hold in enumerate(holds):
        opening, instant = hold + block.reset_open_s, hold + block.sample_s
        level = float(np.interp(instant, time, table["input"])) - vmid
        if np.sign(level) != np.sign(STEP_LEVELS_V[index + 1]) or abs(level) < 1.0:
            raise MeasureError(f"{path}: change {index + 1} reads {level:+.3f} V on the bus")
        levels.append(level)
        equilibrium = charge(core.input_levels_v, core.input_capacitance_f, level)
        excess = float(np.interp(instant, time, drawn) - np.interp(opening, time, drawn)) - equilibrium
        memory[(STEP_LEVELS_V[index], STEP_LEVELS_V[index + 1])] = excess
    low, high = STEP_LEVELS_V[0], STEP_LEVELS_V[1]
    core.memory_levels_v = np.array([np.mean([level for level in levels if level < 0]),
                                     np.mean([level for level in levels if level > 0])])
    core.memory_charge_c = np.array([memory[(low, low)], memory[(low, high)], memory[(high, low)], memory[(high, high)]])
    return core


def core_fit(folder, mode, vmid, input_levels, input_capacitance, block):
    transfer_in, transfer_out = transfer_fit(folder, mode, vmid)
    loop_levels, crossover, margin = loop_fit(folder, mode)
    core = Core(transfer_in, transfer_out, loop_levels, crossover, margin, input_levels, input_capacitance,
                slew_up_v_per_s=1.0, slew_down_v_per_s=1.0, delay_s=0.0,
                hold_levels_v=np.array([-1.0, 1.0]), hold_output_v=np.array([-1.0, 1.0]),
                memory_levels_v=np.zeros(2), memory_charge_c=np.zeros(4))
    step_fit(folder, mode, vmid, core, block)
    return memory_fit(folder, mode, vmid, core, block)


def core_noise_v(folder):
    path = Path(folder) / "core_noise.txt"
    number = value(read_values(path), "onoise_total", path)
    if number <= 0:
        raise MeasureError(f"{path}: noise {number} is not positive")
    return number


# STORAGE AND BUS

CELL_LEVELS = {"minus_1300mv": -1.3, "minus_900mv": -0.9, "minus_450mv": -0.45, "mid": 0.0,
               "plus_450mv": 0.45, "plus_900mv": 0.9, "plus_1300mv": 1.3}


def storage_fit(folder):
    """Write error, cell capacitance and read charge against the stored level. The read charge
    follows from charge conservation on the cell and the deck's bus once the select has closed."""
    path = Path(folder) / "cell_scalars.txt"
    scalars = read_values(path)
    cs_mid, bus_side = value(scalars, "cs_f", path), value(scalars, "cbus_node_f", path)
    table = read_table(Path(folder) / "cell.txt", ("input_v", "cell_v", "bus_v", "shared_v"))
    order = np.argsort(table["input_v"])
    levels = table["input_v"][order]
    if len(levels) != len(CELL_LEVELS) or np.max(np.abs(levels - sorted(CELL_LEVELS.values()))) > 1e-3:
        raise MeasureError(f"{folder}/cell.txt: levels {levels.round(3).tolist()} are not the deck's")
    capacitance = np.array([value(scalars, f"cs_{name}_f", path)
                            for name, _ in sorted(CELL_LEVELS.items(), key=lambda item: item[1])])
    if np.any(capacitance <= 0) or cs_mid <= 0:
        raise MeasureError(f"{path}: a cell capacitance is not positive")
    cell, bus, shared = table["cell_v"][order], table["bus_v"][order], table["shared_v"][order]
    read = capacitance * (shared - cell) + bus_side * (shared - bus)
    return Storage(cs_f=cs_mid, levels_v=levels, capacitance_f=capacitance,
                   write_error_v=cell - levels, read_charge_c=read)


def bus_fit(folder):
    path = Path(folder) / "bus_scalars.txt"
    scalars = read_values(path)
    table = read_table(Path(folder) / "bus.txt", ("level_v", "cb_f"))
    if np.any(table["cb_f"] <= 0):
        raise MeasureError(f"{folder}/bus.txt: a bus capacitance is not positive")
    order = np.argsort(table["level_v"])
    return Bus(levels_v=table["level_v"][order], capacitance_f=table["cb_f"][order],
               residue_up=value(scalars, "reset_residue_up", path),
               residue_down=value(scalars, "reset_residue_down", path))


def select_delay_s(folder):
    """Select rise at the logic side to the bus half-way, the mean of both directions."""
    path = Path(folder) / "cell_scalars.txt"
    scalars = read_values(path)
    return 0.5e-9 * (value(scalars, "select_delay_ns", path) + value(scalars, "select_delay_down_ns", path))


def shifter_delay_s(folder):
    path = Path(folder) / "bus_scalars.txt"
    return 1e-9 * value(read_values(path), "select_gate_delay_ns", path)


# SLOT TIMING

SEQUENCER_EDGES = ("bus_reset_rise", "bus_reset_fall", "core_hold_rise", "core_hold_fall", "select_fall", "select_rise")


@dataclass
class BlockTiming:
    """Times after the hold's rise in the core step deck, as the sequencer places them in a slot."""
    hold_width_s: float
    edge_at_s: float           # bus half-way
    reset_open_s: float        # the bus reset switch opens
    sample_s: float            # sampling instant


def sequencer_edges(folder):
    """Edges of a fast-mode read slot at the sequencer's outputs, seconds after the slot edge."""
    path = Path(folder) / "sequencer.txt"
    values = read_values(path)
    return {name: 1e-9 * value(values, name, path) for name in SEQUENCER_EDGES}


def slot_timing(folder, mode):
    edges = sequencer_edges(folder)
    return Timing(slot_s=SLOT_S[mode], select_s=edges["select_rise"], bus_edge_s=select_delay_s(folder),
                  sample_s=SAMPLE_S[mode])


def block_timing(folder, mode):
    edges, timing = sequencer_edges(folder), slot_timing(folder, mode)
    hold = edges["core_hold_rise"]
    return BlockTiming(hold_width_s=edges["core_hold_fall"] - hold,
                       edge_at_s=timing.select_s + timing.bus_edge_s - hold,
                       reset_open_s=edges["bus_reset_fall"] + shifter_delay_s(folder) - hold,
                       sample_s=timing.select_s + timing.sample_s - hold)


CELLS = 32
STEP_CELLS = 5
BUS_WIRE_F = 100e-15           # the wire estimate in analog/storage_array.sp


def idle_bus_f(folder):
    """The part of the bus that the core step deck does not draw: the array's wire estimate and the
    27 cells beyond the deck's five, each as the cell deck measures its bus side."""
    path = Path(folder) / "cell_scalars.txt"
    scalars = read_values(path)
    cell_side = value(scalars, "cbus_node_f", path) - value(scalars, "cbus_bench_f", path)
    if not 0 < cell_side < 50e-15:
        raise MeasureError(f"{path}: a cell's bus side of {cell_side * 1e15:.1f} fF")
    return BUS_WIRE_F + (CELLS - STEP_CELLS) * cell_side


def write_block_timing(folder):
    """The core step deck's slot edges after the hold's rise, from the sequencer run, and its idle bus."""
    edges = sequencer_edges(folder)
    hold = edges["core_hold_rise"]
    lines = ["* slot edges of this corner after the hold's rise, written by model/fit.py from sequencer.txt",
             f".param hold_width={edges['core_hold_fall'] - hold:.4e}",
             f".param reset_at={edges['bus_reset_rise'] - hold:.4e}",
             f".param reset_end={edges['bus_reset_fall'] - hold:.4e}",
             f".param select_off={edges['select_fall'] - hold:.4e}",
             f".param select_on={edges['select_rise'] - hold:.4e}",
             f".param bus_rest={idle_bus_f(folder):.4e}"]
    (Path(folder) / "model_timing.inc").write_text("\n".join(lines) + "\n")


# ALL PARAMETERS

def parameters_from(folder, corner, vdd, temperature):
    vmid = vdd / 2
    input_levels, input_capacitance = input_capacitance_fit(folder, vmid)
    cores = {mode: core_fit(folder, mode, vmid, input_levels, input_capacitance, block_timing(folder, mode))
             for mode in MODES}
    return Parameters(corner=corner, temperature_c=temperature, storage=storage_fit(folder), bus=bus_fit(folder),
                      core=cores, timing={mode: slot_timing(folder, mode) for mode in MODES},
                      core_noise_v=core_noise_v(folder))
