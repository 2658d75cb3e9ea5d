"""The read path of the port, one function for each physical effect, in volts about vmid."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 2.6
TIME_STEP_S = 10e-12


@dataclass
class Storage:
    cs_f: float                    # at mid-scale
    levels_v: np.ndarray
    capacitance_f: np.ndarray      # the cell node with its switches off, against the stored level
    write_error_v: np.ndarray      # cell minus input once track has fallen
    read_charge_c: np.ndarray      # charge that the read switch leaves on cell and bus as it closes


@dataclass
class Bus:
    levels_v: np.ndarray
    capacitance_f: np.ndarray      # every cell, the reset switch and the wire, without the core
    residue_up: float              # share of a bus above vmid left when the reset opens
    residue_down: float            # the same below vmid


@dataclass
class Core:
    transfer_in_v: np.ndarray      # static follower: bus level in, output out
    transfer_out_v: np.ndarray
    loop_levels_v: np.ndarray
    crossover_hz: np.ndarray
    margin_deg: np.ndarray
    input_levels_v: np.ndarray
    input_capacitance_f: np.ndarray  # in+ of the closed follower
    slew_up_v_per_s: float
    slew_down_v_per_s: float
    delay_s: float                 # bus edge to the start of the output's move, negative if it starts early
    hold_levels_v: np.ndarray      # output before the hold, low and high
    hold_output_v: np.ndarray      # output at the bus edge after the hold, for each
    memory_levels_v: np.ndarray    # previous and new bus level of the changes below
    memory_charge_c: np.ndarray    # in+ charge beyond equilibrium: (low, low), (low, high), (high, low), (high, high)


@dataclass
class Timing:
    slot_s: float
    select_s: float                # slot edge to the select's rise at the logic side
    bus_edge_s: float              # select rise to the bus's half-way point
    sample_s: float                # select rise to the sampling instant


# STORAGE

def written_level(storage, sample_v):
    """The write switch leaves its channel charge on the cell as track falls."""
    return sample_v + np.interp(sample_v, storage.levels_v, storage.write_error_v)


def cell_charge(storage, v):
    return charge(storage.levels_v, storage.capacitance_f, v)


def read_charge(storage, cell_v):
    return np.interp(cell_v, storage.levels_v, storage.read_charge_c)


# BUS

def charge(levels_v, capacitance_f, v):
    """Charge of a voltage-dependent capacitance from vmid to v, C taken piecewise linear."""
    grid = np.linspace(-1.6, 1.6, 321)
    c = np.interp(grid, levels_v, capacitance_f)
    q = np.concatenate([[0.0], np.cumsum(0.5 * (c[1:] + c[:-1]) * np.diff(grid))])
    q -= np.interp(0.0, grid, q)
    return np.interp(v, grid, q)


def bus_charge(bus, core, v):
    return charge(bus.levels_v, bus.capacitance_f, v) + charge(core.input_levels_v, core.input_capacitance_f, v)


def reset_remainder(bus, previous_v):
    """What the bus reset leaves of the previous slot's bus level."""
    residue = np.where(previous_v > 0, bus.residue_up, bus.residue_down)
    return residue * previous_v


def share(storage, bus, core, cell_v, start_v, drawn_c=0.0):
    """Bus level once the cell has shared its charge with the bus and the in+ gate.

    Charge is conserved on cell and bus: Qcell(b) - Qcell(c) + Qbus(b) - Qbus(start) = q_read(c) - drawn."""
    cell_v = np.asarray(cell_v, float)
    start_charge = bus_charge(bus, core, start_v)
    kept = read_charge(storage, cell_v) - drawn_c + cell_charge(storage, cell_v)
    level = cell_v.copy()
    for _ in range(30):
        excess = kept + start_charge - bus_charge(bus, core, level) - cell_charge(storage, level)
        level = level + excess / storage.cs_f
    return level


def memory_charge(core, previous_v, new_v):
    """Charge that in+ still draws after the reset opens, beyond its equilibrium, because its pairs
    come from the previous slot's common mode; bilinear between the measured changes."""
    low, high = core.memory_levels_v
    before = np.clip((np.asarray(previous_v, float) - low) / (high - low), 0, 1)
    after = np.clip((np.asarray(new_v, float) - low) / (high - low), 0, 1)
    corners = core.memory_charge_c
    return ((1 - before) * (1 - after) * corners[0] + (1 - before) * after * corners[1]
            + before * (1 - after) * corners[2] + before * after * corners[3])


def read_level(storage, bus, core, cell_v, previous_v):
    """Bus level of a read: the reset's remainder, the charge sharing and the in+ memory."""
    start = reset_remainder(bus, previous_v)
    level = share(storage, bus, core, cell_v, start)
    drawn = memory_charge(core, previous_v, level)
    return share(storage, bus, core, cell_v, start, drawn)


def charge_gain(storage, bus, core):
    """Small-signal gain of the charge sharing at mid-scale, Cs / (Cs + Cb)."""
    bus_f = np.interp(0.0, bus.levels_v, bus.capacitance_f) + np.interp(0.0, core.input_levels_v, core.input_capacitance_f)
    return storage.cs_f / (storage.cs_f + bus_f)


# CORE

def static_output(core, bus_v):
    """The follower's output once settled, from its own DC transfer, offset and bend included."""
    return np.interp(bus_v, core.transfer_in_v, core.transfer_out_v)


def held_output(core, output_v):
    """Output at the bus edge of a read. While the hold opens the loop the output moves part of the way
    toward vmid, taken as linear in the output before the hold."""
    low, high = core.hold_levels_v
    slope = (core.hold_output_v[1] - core.hold_output_v[0]) / (high - low)
    return core.hold_output_v[0] + slope * (np.asarray(output_v, float) - low)


def loop_poles(crossover_hz, margin_deg):
    """Unity-gain frequency and second pole (rad/s) of a loop w_t / (s (1 + s / p2)) with this
    crossover and phase margin."""
    crossover = 2 * math.pi * np.asarray(crossover_hz, float)
    second = crossover * np.tan(np.radians(margin_deg))
    unity = crossover * np.sqrt(1 + (crossover / second) ** 2)
    return unity, second


def settle(core, start_v, target_v, durations_s):
    """Output at each of durations_s after a move that begins at start_v toward target_v.

    The input stage's current limits the integrator's rate to the slew rate, and the output
    follows it through the second pole: dz/dt = clip(w_t (target - y)), dy/dt = p2 (z - y)."""
    start_v = np.asarray(start_v, float)
    target_v = np.broadcast_to(np.asarray(target_v, float), start_v.shape)
    durations = np.atleast_1d(np.asarray(durations_s, float))
    crossover = np.interp(target_v, core.loop_levels_v, core.crossover_hz)
    margin = np.interp(target_v, core.loop_levels_v, core.margin_deg)
    unity, second = loop_poles(crossover, margin)
    marks = np.maximum(durations - core.delay_s, 0.0)
    result = np.empty(durations.shape + start_v.shape)
    integrator = start_v.copy()
    output = start_v.copy()
    elapsed = 0.0
    for index in np.argsort(marks):
        while elapsed < marks[index] - 1e-15:
            # steps ten times longer once the move is 100 ns old, where nothing is left to settle
            step = min(TIME_STEP_S if elapsed < 100e-9 else 10 * TIME_STEP_S, marks[index] - elapsed)
            rate = np.clip(unity * (target_v - output), -core.slew_down_v_per_s, core.slew_up_v_per_s)
            integrator = integrator + rate * step
            output = integrator + (output - integrator) * np.exp(-second * step)
            elapsed += step
        result[index] = output
    return result


# SLOTS

def read_slots(storage, bus, core, timing, samples_v, holds_s=None, instants_s=None):
    """Reads a sequence of written samples, one slot each, from an idle port.

    Returns the output at each slot's instants after its select (default: the sampling instant)
    and the output that each sample gives once settled after a sample of its own level."""
    samples_v = np.atleast_2d(np.asarray(samples_v, float))
    frames, count = samples_v.shape
    holds_s = np.zeros(count) if holds_s is None else np.asarray(holds_s, float)
    instants = [timing.sample_s] if instants_s is None else list(instants_s)
    cells = written_level(storage, samples_v)
    previous_bus = np.zeros(frames)
    output = np.zeros(frames)
    read = np.zeros((frames, count, len(instants)))
    for slot in range(count):
        level = read_level(storage, bus, core, cells[:, slot], previous_bus)
        target = static_output(core, level)
        slot_end = timing.slot_s + holds_s[slot] - timing.select_s
        elapsed = np.array(instants + [slot_end]) - timing.bus_edge_s
        outputs = settle(core, held_output(core, output), target, elapsed)
        read[:, slot, :] = outputs[:-1].T
        output = outputs[-1]
        previous_bus = level
    return read, settled_output(storage, bus, core, samples_v)


def settled_output(storage, bus, core, samples_v):
    """Output of a sample read after one of the same level and left to settle."""
    cells = written_level(storage, np.asarray(samples_v, float))
    level = cells.copy()
    for _ in range(10):
        level = read_level(storage, bus, core, cells, level)
    return static_output(core, level)


def error_pct(output_v, expected_v, gain):
    """Output error referred to the input, in % of full scale."""
    return (output_v - expected_v) / gain / FULL_SCALE_V * 100


# NOISE

def noise_uv(core_noise_v, storage, bus, core, temperature_c):
    """Continuous noise of the core from .noise, with the sampled kT/C of the cell and of the bus reset
    scaled by the charge sharing; an estimate, since ngspice has no periodic noise analysis."""
    kelvin = temperature_c + 273.15
    gain = charge_gain(storage, bus, core)
    bus_f = storage.cs_f * (1 - gain) / gain
    cell = gain * math.sqrt(BOLTZMANN * kelvin / storage.cs_f)
    reset = (1 - gain) * math.sqrt(BOLTZMANN * kelvin / bus_f)
    return 1e6 * math.sqrt(core_noise_v ** 2 + cell ** 2 + reset ** 2)
