"""Block benches at the crossings: one run in its own folder, and the table of every figure by crossing.

A run of BENCH at CROSSING works in build/crossings/CROSSING/BENCH/build/blocks/, which holds its own corner
header and .spiceinit from benches/blocks/corner.py. ngspice looks for a relative .include first from its
working folder and only then from the including file's folder, so the bench's ../../build/blocks/corner.inc
is the run's own header, while ../../analog/ and ../../build/sequencer/, which the run folder lacks, are the
project's. The run then checks that every analysis ran at the header's temperature.
"""

import argparse
import csv
import importlib.util
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure.waves import MeasureError, main_guard

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) *= *(\S+)")
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
# ngspice goes on after these, or stops with an exit status of 0
FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|Unable to open|Could not find include file|"
                   r"no such command|^Undefined parameter|Too (few|many) parameters for subcircuit|"
                   r"Unknown subckt|^Error: .*(no such vector|not available)|Warning from checkvalid", re.I | re.M)
FAILED = "FAILED"


def run_folder(root, crossing, bench):
    return Path(root) / crossing / bench


# ONE RUN

def header_temperature(header):
    """The .temp of a corner header."""
    header = Path(header)
    if not header.is_file():
        raise MeasureError(f"{header}: no such file")
    found = re.findall(r"(?m)^\.temp\s+(\S+)", header.read_text())
    if len(found) != 1:
        raise MeasureError(f"{header}: {len(found)} .temp lines, not one")
    return float(found[0])


def log_faults(text, temperature):
    """What makes a log's figures worthless, as a list of reasons."""
    faults = [f"ngspice: {match.group(0)}" for match in FATAL.finditer(text)][:2]
    used = {float(value) for value in TEMPERATURE_LINE.findall(text)}
    if not used:
        faults.append("no analysis ran")
    elif any(abs(value - temperature) > 0.01 for value in used):
        faults.append(f"analyses ran at {', '.join(f'{value:g}' for value in sorted(used))} C, "
                      f"not at the header's {temperature:g} C")
    if not figures_of(text):
        faults.append("no figure was printed")
    return faults


def run_one(crossing, bench, root):
    """Runs one bench at one crossing and writes result.txt beside its log. Returns the faults."""
    deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    folder = run_folder(root, crossing, bench)
    shutil.rmtree(folder, ignore_errors=True)
    work = folder / "build" / "blocks"
    work.mkdir(parents=True)
    log = folder / "run.log"
    faults, wall, cpu = [], 0.0, 0.0
    if not deck.is_file():
        faults.append(f"{deck}: no such bench")
    else:
        written = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks" / "corner.py"), crossing, "--out", str(work)],
                                 capture_output=True, text=True)
        if written.returncode != 0:
            faults.append(f"corner.py: {written.stderr.strip() or written.returncode}")
    if not faults:
        temperature = header_temperature(work / "corner.inc")
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT, env=os.environ | {"SPICE_USERINIT_DIR": str(work)})
        after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        if done.returncode != 0:
            faults.append(f"ngspice exited with {done.returncode}")
        faults += log_faults(log.read_text(errors="replace"), temperature)
    lines = [f"status = {1 if faults else 0}", f"wall_s = {wall:.1f}", f"cpu_s = {cpu:.1f}"]
    lines += [f"fault = {fault}" for fault in faults]
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    return faults


# THE TABLE

def figures_of(text):
    """{name: [values as printed]} of every 'name = value' line, in order of first appearance."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    return figures


def read_result(folder):
    """(ok, cpu seconds, fault text) of a run folder; a missing or garbled result is a failed run."""
    path = Path(folder) / "result.txt"
    if not path.is_file():
        return False, None, "the run left no result"
    fields, faults = {}, []
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name == "fault":
            faults.append(value)
        else:
            fields[name] = value
    try:
        status, cpu = int(fields["status"]), float(fields["cpu_s"])
    except (KeyError, ValueError):
        return False, None, f"{path} is garbled"
    if status != 0 and not faults:
        faults.append("failed")
    return status == 0 and not faults, cpu, "; ".join(faults)


def shown(values):
    """The values of one figure in one run, as a table cell: each value printed, in order."""
    words = []
    for value in values:
        try:
            number = float(value)
            words.append(f"{number:.4g}" if math.isfinite(number) else value)
        except ValueError:
            words.append(value)
    return "; ".join(words)


def table(root, crossings, benches):
    """(markdown text, failed runs): a row for each bench's run and for each figure, a column for each crossing."""
    lines = ["| bench | figure | " + " | ".join(crossings) + " |", "|---|---|" + "---|" * len(crossings)]
    failed = []
    for bench in benches:
        runs, every = {}, {}
        for crossing in crossings:
            folder = run_folder(root, crossing, bench)
            ok, cpu, fault = read_result(folder)
            log = folder / "run.log"
            figures = figures_of(log.read_text(errors="replace")) if ok and log.is_file() else {}
            if ok and not figures:
                ok, fault = False, "no figure was printed"
            runs[crossing] = (ok, cpu, fault, figures)
            if not ok:
                failed.append(f"{bench} at {crossing}: {fault}")
            for name in figures:
                every.setdefault(name, None)
        cells = [f"ok, {cpu:.0f} s CPU" if ok else f"{FAILED}: {fault}".replace("|", "/")
                 for ok, cpu, fault, _ in runs.values()]
        lines.append(f"| {bench} | run | " + " | ".join(cells) + " |")
        for name in every:
            cells = [shown(figures[name]) if name in figures else FAILED if not ok else "not printed"
                     for ok, _, _, figures in runs.values()]
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", failed


# THE PORT'S BENCHES AT THE CROSSINGS
# signoff runs the port's own benches at the corners of their limits file alone, so these runs take a
# scratch configuration in the build folder: signoff/arkod.toml with a copy of its limits file to which
# the crossings are added as corners. Nothing in it gates CI.

def corner_table():
    """The corners and crossings of benches/blocks/corner.py."""
    path = ROOT / "benches" / "blocks" / "corner.py"
    spec = importlib.util.spec_from_file_location("corner", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CORNERS


def crossing_corner(name, corners):
    """One [[corner]] of a limits file for a crossing of corner.py; typical passives leave res and cap unset."""
    if name not in corners:
        raise MeasureError(f"{name}: no such crossing")
    mos, passive, hbt, _, temperature, vdd, logic = corners[name]
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{mos}"', f"vdd = {vdd}", f"temp = {temperature}"]
    if passive != "typ":
        lines += [f'res = "{passive}"', f'cap = "{passive}"']
    if hbt != "typ":
        lines.append(f'hbt = "{hbt}"')
    lines.append(f"params = {{ vdd_logic = {logic} }}")
    return "\n".join(lines) + "\n"


def port_config(config, crossings, out, corners=None):
    """Writes out/NAME.limits.toml and out/NAME.toml, the configuration with the crossings as corners."""
    config = Path(config)
    if not config.is_file():
        raise MeasureError(f"{config}: no such file")
    text = config.read_text()
    found = re.findall(r'(?m)^include = "([^"]+)"$', text)
    if len(found) != 1:
        raise MeasureError(f"{config}: {len(found)} include lines, not one")
    limits = ROOT / found[0]
    if not limits.is_file():
        raise MeasureError(f"{limits}: no such file")
    corners = corner_table() if corners is None else corners
    taken = set(re.findall(r'(?m)^name = "([^"]+)"$', limits.read_text()))
    added = [crossing_corner(name, corners) for name in crossings if name not in taken]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    own_limits = out / limits.name
    own_limits.write_text(limits.read_text().rstrip("\n") + "\n\n# CROSSINGS, outside CI\n\n" + "\n".join(added))
    own = out / config.name
    own.write_text(text.replace(f'include = "{found[0]}"', f'include = "{os.path.relpath(own_limits, ROOT)}"'))
    return own


def port_rows(values, crossings):
    """Markdown rows of a signoff values.csv: a row for each specification row, a cell for each crossing."""
    values = Path(values)
    rows = {}
    if values.is_file():
        reader = csv.DictReader(values.read_text().splitlines())
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise MeasureError(f"{values}: no row, where and value columns")
        for record in reader:
            rows.setdefault(record["row"], {})[record["where"]] = record["value"]
    lines, failed = [], []
    for crossing in crossings:
        if not any(crossing in cells for cells in rows.values()):
            failed.append(f"port at {crossing}: no figure in {values}")
    for row, cells in rows.items():
        lines.append(f"| {row} | " + " | ".join(shown([cells[crossing]]) if crossing in cells else FAILED
                                                for crossing in crossings) + " |")
    if not rows:
        lines.append("| every row | " + " | ".join(FAILED for _ in crossings) + " |")
    return lines, failed


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default="build/crossings", help="the folder of every crossing's runs")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="run one bench at one crossing")
    one.add_argument("crossing")
    one.add_argument("bench")
    scratch = commands.add_parser("port-config", help="write the port's configuration with the crossings as corners")
    scratch.add_argument("--config", default="signoff/arkod.toml")
    scratch.add_argument("--crossings", required=True, help="names with spaces between them")
    scratch.add_argument("--out", required=True, help="folder of the scratch configuration")
    every = commands.add_parser("table", help="collect the figures of every run")
    every.add_argument("--crossings", required=True, help="names with spaces between them")
    every.add_argument("--benches", required=True, help="names with spaces between them")
    every.add_argument("--port-values", help="values.csv of the port's benches at the crossings")
    every.add_argument("--port-crossings", default="", help="names with spaces between them")
    every.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.command == "run":
        faults = run_one(args.crossing, args.bench, args.root)
        print(f"{args.bench} at {args.crossing}: " + ("; ".join(faults) if faults else "ok"))
        sys.exit(1 if faults else 0)
    if args.command == "port-config":
        print(port_config(args.config, args.crossings.split(), args.out))
        return
    text, failed = table(args.root, args.crossings.split(), args.benches.split())
    runs = len(args.crossings.split()) * len(args.benches.split())
    if args.port_values:
        port = args.port_crossings.split()
        lines, port_failed = port_rows(args.port_values, port)
        text += "\n| port row | " + " | ".join(port) + " |\n|---|" + "---|" * len(port) + "\n"
        text += "\n".join(lines) + "\n"
        failed += port_failed
        runs += len(port)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"{args.out}: {runs - len(failed)} runs ok, {len(failed)} failed")
    for line in failed:
        print(f"{FAILED}: {line}")
    if failed:
        raise MeasureError(f"{len(failed)} runs failed")


if __name__ == "__main__":
    main_guard(main)
