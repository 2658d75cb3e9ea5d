"""The follower loop as it runs in a read, broken at the pairs' in- gates and read by Middlebrook's double injection."""

import argparse
import os
import subprocess
from pathlib import Path

import numpy as np

from benches.blocks import corner
from measure.crossings import header_temperature, log_faults
from measure.stability import MODES, stability_figures
from measure.waves import MeasureError, main_guard, read_table, report

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stability.sp"
LEVELS = ("low", "minus_300mv", "minus_200mv", "minus_100mv", "mid", "plus_100mv", "plus_150mv", "plus_200mv",
          "plus_250mv", "plus_300mv", "high")
CELL = "driver_core"
BROKEN = "driver_core_break"
NET = "inn"
GATE_NET = "inn_gate"
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


# THE BREAK

def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_gates(netlist, cell=CELL, net=NET, gate_net=GATE_NET, broken=BROKEN):
    """The subcircuit of cell again as broken, with every MOS gate on net moved to gate_net and both nets as
    its last two pins. Returns the text and the number of gates moved."""
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} subcircuits named {cell} in the netlist, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]]
    if not ends:
        raise MeasureError(f"{cell} has no .ends")
    header = lines[start].split()
    pins = [token for token in header[2:] if "=" not in token]
    if net in pins or gate_net in pins:
        raise MeasureError(f"{net} or {gate_net} is already a pin of {cell}")
    body, moved = [], 0
    for line in lines[start + 1:ends[0]]:
        tokens = line.split()
        if gate_net in tokens:
            raise MeasureError(f"{gate_net} is already a net of {cell}")
        models = [index for index, token in enumerate(tokens) if token in MOS_MODELS]
        if tokens and tokens[0][0] in "xXmM" and models:
            nodes = tokens[1:models[0]]
            if len(nodes) != 4:
                raise MeasureError(f"{tokens[0]}: {len(nodes)} nodes before its model, not 4")
            if nodes[1] == net:
                tokens[2] = gate_net
                line = " ".join(tokens)
                moved += 1
        body.append(line)
    if not moved:
        raise MeasureError(f"no MOS gate of {cell} is on {net}")
    text = "\n".join([" ".join([".subckt", broken, *pins, net, gate_net]), *body, f".ends {broken}"]) + "\n"
    return text, moved


# THE LOOP

def middlebrook(voltage, current):
    """Loop gain from the voltage and current injection ratios: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    return (voltage * current - 1) / (voltage + current + 2)


def injection(folder, kind, mode, level):
    table = read_table(Path(folder) / f"{kind}_{mode}_{level}.txt", ("frequency", f"{kind}_re", f"{kind}_im"))
    return table["frequency"], table[f"{kind}_re"] + 1j * table[f"{kind}_im"]


def loop_figures(folder):
    """Crossover, phase margin and gain margin of every case and the least margin, from the loop gain of
    each case, which it writes as loop_MODE_LEVEL.txt."""
    folder = Path(folder)
    for mode in MODES:
        for level in LEVELS:
            frequency, voltage = injection(folder, "voltage", mode, level)
            current_frequency, current = injection(folder, "current", mode, level)
            if len(frequency) != len(current_frequency) or np.any(np.abs(frequency / current_frequency - 1) > 1e-9):
                raise MeasureError(f"{mode} {level}: the two injections ran at different frequencies")
            loop = middlebrook(voltage, current)
            with open(folder / f"loop_{mode}_{level}.txt", "w") as stream:
                stream.write("frequency loop_re loop_im\n")
                for row in zip(frequency, loop.real, loop.imag):
                    stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return stability_figures(folder, LEVELS)


# THE RUN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_setup(folder, crossing=None):
    """signoff_setup.inc: the corner's header (or the crossing's own), the cells, the broken core and the kit's
    standard cells. Returns the temperature that the run must report."""
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    broken, _ = split_gates(netlist.read_text())
    (folder / "core_break.spice").write_text(broken)
    signoff_header = Path(environment("SIGNOFF_HEADER"))
    if crossing:
        if crossing not in corner.CORNERS:
            raise MeasureError(f"{crossing}: no such crossing")
        header = folder / "crossing.inc"
        options = [line for line in signoff_header.read_text().splitlines() if line.lower().startswith(".option")]
        header.write_text(corner.header(crossing, kit) + "\n".join(options) + "\n")
        lines = [f".include {header}"]
    else:
        header = signoff_header
        cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        lines = [f".include {header}", f".include {cells}"]
    lines += [f".include {netlist}", f".include {folder / 'core_break.spice'}"]
    (folder / "signoff_setup.inc").write_text("\n".join(lines) + "\n")
    return header_temperature(header)


def simulate(folder, temperature):
    """The deck in the run folder. Its notes and warnings go to their own file, since in one stream they cut
    into the lines that name each analysis' temperature."""
    log, notes = folder / "stability.log", folder / "stability.err"
    with log.open("w") as output, notes.open("w") as errors:
        status = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=errors).returncode
    text = log.read_text(errors="replace") + "\n" + notes.read_text(errors="replace")
    faults = [fault for fault in log_faults(text, temperature) if fault != "no figure was printed"]
    if status or faults:
        raise MeasureError(f"ngspice stopped with status {status}" + (f": {faults[0]}" if faults else ""))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", help="a crossing of benches/blocks/corner.py in place of the signoff corner")
    arguments = parser.parse_args()
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = write_setup(folder, arguments.crossing)
    simulate(folder, temperature)
    report(loop_figures(folder))


if __name__ == "__main__":
    main_guard(main)
