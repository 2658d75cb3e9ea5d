"""Icarus runs of the sequencer: the self-checking testbench against the reference model, at the
cell delays of each logic corner, and the reset test."""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

from measure.waves import MeasureError, main_guard

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
VERIF = ROOT / "verif"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = KIT / "verilog" / "sg13g2_stdcell.v"
PRIMITIVES = KIT / "verilog" / "sg13g2_udp.v"
LIBERTY = {
    "fast": KIT / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": KIT / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
}

# one table point for every arc: a 0.1 ns input edge into 5 fF
SLEW_NS = 0.1
LOAD_PF = 0.005

# a crash guard only, since both testbenches end themselves
TIMEOUT_S = 600


# OUTPUT PARSING

def read_figure(text, name):
    """The integer of the one line 'name = N' in a simulator's output."""
    found = []
    for line in text.splitlines():
        if not line.lstrip().startswith(name):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise MeasureError(f"garbled line: {line!r}")
        found.append(int(match.group(1)))
    if not found:
        raise MeasureError(f"no line '{name} = N' in the output")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} lines '{name} = N' in the output")
    return found[0]


# KIT CELLS

def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def cell_instances(rtl):
    """(cell, instance, in_loop) for each kit cell placed in the RTL, in_loop for a generate loop."""
    tokens = re.finditer(r"\bfor\s*\(\s*genvar\b|\bbegin\b|\bend\b|\b(sg13g2_\w+)\s+(\w+)\s*\(", strip_comments(rtl))
    depth, loops, loop_next, placed = 0, [], False, []
    for token in tokens:
        word = token.group(0)
        if token.group(1):
            placed.append((token.group(1), token.group(2), bool(loops)))
        elif word.startswith("for"):
            loop_next = True
        elif word == "begin":
            depth += 1
            if loop_next:
                loops.append(depth)
                loop_next = False
        else:
            if loops and loops[-1] == depth:
                loops.pop()
            depth -= 1
    if not placed:
        raise MeasureError("the RTL places no kit cell")
    return placed


def cell_models(library, cells):
    """The kit's models of the named cells. The whole file does not compile in Icarus."""
    modules = {match.group(1): match.group(0)
               for match in re.finditer(r"^module\s+(\w+)\b.*?^endmodule", library, flags=re.M | re.S)}
    missing = sorted(set(cells) - set(modules))
    if missing:
        raise MeasureError(f"no model of {', '.join(missing)} in {CELL_MODELS}")
    return "`timescale 1ns/10ps\n" + "\n\n".join(modules[cell] for cell in sorted(set(cells))) + "\n"


# LIBERTY DELAYS

def group_body(text, start):
    """The text inside the braces of the group whose opening brace is at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise MeasureError("unbalanced braces in the Liberty file")


def groups(text, kind):
    """(name, body) of every group 'kind (name) { ... }' at any depth of text."""
    return [(match.group(1).strip().strip('"'), group_body(text, match.end() - 1))
            for match in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text)]


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def interpolate(axis, value):
    """Index below and fraction for value on a sorted axis, extrapolating at the ends."""
    index = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def table_delay(body):
    slews = numbers(re.search(r"index_1\s*\(([^)]*)\)", body).group(1))
    loads = numbers(re.search(r"index_2\s*\(([^)]*)\)", body).group(1))
    values = numbers(re.search(r"values\s*\((.*?)\)\s*;", body, flags=re.S).group(1).replace("\\", " "))
    if len(values) != len(slews) * len(loads):
        raise MeasureError(f"table of {len(values)} values for {len(slews)} x {len(loads)} points")
    row, row_fraction = interpolate(slews, SLEW_NS)
    column, column_fraction = interpolate(loads, LOAD_PF)

    def at(i, j):
        return values[i * len(loads) + j]

    low = at(row, column) + column_fraction * (at(row, column + 1) - at(row, column))
    high = at(row + 1, column) + column_fraction * (at(row + 1, column + 1) - at(row + 1, column))
    return low + row_fraction * (high - low)


def liberty_arcs(liberty, cells):
    """{cell: {(input, output): (rise_ns, fall_ns)}} at SLEW_NS and LOAD_PF."""
    arcs = {}
    for cell in sorted(set(cells)):
        found = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", liberty)
        if not found:
            raise MeasureError(f"no cell {cell} in the Liberty file")
        arcs[cell] = {}
        for pin, pin_body in groups(group_body(liberty, found.end() - 1), "pin"):
            if not re.search(r"direction\s*:\s*\"?output\b", pin_body):
                continue
            for _, timing in groups(pin_body, "timing"):
                related = re.search(r"related_pin\s*:\s*\"?(\w+)\"?", timing)
                delays = {}
                for edge in ("cell_rise", "cell_fall"):
                    for _, body in groups(timing, edge):
                        delays[edge] = table_delay(body)
                if not related or not delays:
                    continue
                rise = delays.get("cell_rise", delays.get("cell_fall"))
                fall = delays.get("cell_fall", delays.get("cell_rise"))
                old = arcs[cell].get((related.group(1), pin), (0.0, 0.0))
                arcs[cell][(related.group(1), pin)] = (max(old[0], rise), max(old[1], fall))
        if not arcs[cell]:
            raise MeasureError(f"no delay arc of {cell} in the Liberty file")
    return arcs


def sdf_cell(cell, instance, cell_arcs):
    paths = "\n".join(f"      (IOPATH {source} {target} ({rise:.4f}) ({fall:.4f}))"
                      for (source, target), (rise, fall) in sorted(cell_arcs.items()))
    return f'  (CELL (CELLTYPE "{cell}") (INSTANCE {instance})\n    (DELAY (ABSOLUTE\n{paths})))\n'


def sdf_file(cells):
    header = '(DELAYFILE\n  (SDFVERSION "3.0")\n  (DESIGN "sequencer")\n  (DIVIDER .)\n  (TIMESCALE 1ns)\n'
    return header + "".join(cells) + ")\n"


def write_sdf(folder, placed, arcs):
    """sequencer.sdf for the cells outside generate loops, CELL.sdf for each cell type."""
    top = [sdf_cell(cell, instance, arcs[cell]) for cell, instance, in_loop in placed if not in_loop]
    (folder / "sequencer.sdf").write_text(sdf_file(top))
    for cell in sorted({cell for cell, _, _ in placed}):
        (folder / f"{cell}.sdf").write_text(sdf_file([sdf_cell(cell, "", arcs[cell])]))


# SIMULATION

def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{' '.join(map(str, command))} did not finish in {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {folder / log}")
    return text


def compile_bench(folder, top, sources, output):
    run(["iverilog", "-g2012", "-gspecify", "-s", top, "-o", output] + [str(source) for source in sources],
        folder, f"{output}.log")


def simulate(rtl, folder):
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise MeasureError(f"{rtl}: no such file")
    rtl_text = rtl.read_text()
    placed = cell_instances(rtl_text)
    cells = [cell for cell, _, _ in placed]
    (folder / "cells.v").write_text(cell_models(CELL_MODELS.read_text(), cells))
    library = [folder / "cells.v", PRIMITIVES]

    compile_bench(folder, "sequencer_tb", [VERIF / "sequencer_tb.sv", VERIF / "sequencer_model.sv", rtl] + library,
                  "bench.vvp")
    compile_bench(folder, "sequencer_reset_tb", [VERIF / "sequencer_reset_tb.sv", rtl] + library, "reset.vvp")

    failures = 0
    for corner, liberty in LIBERTY.items():
        corner_folder = folder / corner
        corner_folder.mkdir(exist_ok=True)
        write_sdf(corner_folder, placed, liberty_arcs(liberty.read_text(), cells))
        text = run(["vvp", "-n", "../bench.vvp"], corner_folder, "bench.log")
        if "SDF" in text:
            raise MeasureError(f"cell delays not annotated at {corner}, see {corner_folder / 'bench.log'}")
        failures += read_figure(text, "failures")

    text = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    return {"failures": failures, "unknown_outputs": read_figure(text, "unknown_outputs")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rtl", nargs="?", default=str(RTL), help="the sequencer's RTL")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        figures = simulate(arguments.rtl, Path(folder))
    else:
        with tempfile.TemporaryDirectory(prefix="sequencer_") as scratch:
            figures = simulate(arguments.rtl, Path(scratch))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main_guard(main)
