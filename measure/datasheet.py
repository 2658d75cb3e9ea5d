"""Writes the port's datasheet, doc/datasheet.md and its plots, from the folder of a sign-off run."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import posixpath
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import plot_datasheet
from measure.frame import CELLS, COLUMNS, select_rises
from measure.mismatch import offset_figures, read_figures, read_run
from measure.slot import AFTER_MINUS, AFTER_PLUS, DOWN, HOLD_S, UP, clock_timed_figures
from measure.read_loop import LEVELS
from measure.waves import FULL_SCALE_V, MeasureError, main_guard, read_samples, read_table
from model import frames as model_frames
from model import parameters as model_parameters
from model.bench import FRAMES as BENCH_FRAMES
from model.port import error_pct, read_slots

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("arkod", "driver_core")
PORT, CORE = CONFIGURATIONS
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
LOG_NAME = "ci_out.log"
RECORD_NAME = "record.txt"
MODES = ("fast", "slow")
OFFSET_LEVELS = (
    ("offset_sigma", "input_mv", "mid-scale", "both pairs"),
    ("offset_sigma_bottom", "input_bottom_mv", "bottom third", "P pair alone"),
    ("offset_sigma_top", "input_top_mv", "top third", "N pair alone"),
)
RECORD_FIGURES = ("worst_pct", "frame_worst_median_pct", "frame_worst_p99_pct", "slot_median_pct",
                  "slot_p99_pct", "slots_over_0p1_pct")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# PROJECT FILES
# The configurations, limits and pending list are read as the run saw them: from the named commit, or
# from a folder that holds the same paths (a test's case).

class CommitFiles:
    def __init__(self, root, commit):
        self.root = Path(root)
        self.commit = self.git("rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").strip()
        self.label = f"commit {self.commit[:7]}"
        self.paths = set(self.git("ls-tree", "-r", "--name-only", self.commit).splitlines())

    def git(self, *words):
        result = subprocess.run(["git", "-C", str(self.root), *words], capture_output=True)
        if result.returncode:
            raise MeasureError(f"git {' '.join(words)}: {result.stderr.decode(errors='replace').strip() or 'failed'}")
        return result.stdout.decode()

    def tracked(self, path):
        return path in self.paths

    def read(self, path):
        if not self.tracked(path):
            raise MeasureError(f"{path} is not in {self.label}")
        return subprocess.run(["git", "-C", str(self.root), "show", f"{self.commit}:{path}"],
                              capture_output=True, check=True).stdout


class FolderFiles:
    def __init__(self, folder):
        self.root = Path(folder)
        if not self.root.is_dir():
            raise MeasureError(f"{self.root}: no such folder")
        self.label = f"folder {self.root}"

    def tracked(self, path):
        return (self.root / path).is_file()

    def read(self, path):
        if not self.tracked(path):
            raise MeasureError(f"{self.root / path}: no such file")
        return (self.root / path).read_bytes()


def check_inputs(files, inputs):
    """Every input of the run that the project files hold must hash as the run saw it; returns the others."""
    compared, others = 0, []
    for path, digest in sorted(inputs.items()):
        if not files.tracked(path):
            others.append(path)
            continue
        if hashlib.sha256(files.read(path)).hexdigest() != digest:
            raise MeasureError(f"{path} of {files.label} is not the file that the run read")
        compared += 1
    if not compared:
        raise MeasureError(f"no input of the run is in {files.label}, so the run cannot be tied to it")
    return others


def read_toml(files, path):
    try:
        return tomllib.loads(files.read(path).decode())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


# ROWS AND CORNERS

@dataclass
class Row:
    configuration: str
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = ()
    reason: str = ""
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"{number(self.minimum)} or more"
        return f"{number(self.maximum)} or less"

    def margin(self, value):
        bounds = [value - self.minimum] if self.minimum is not None else []
        bounds += [self.maximum - value] if self.maximum is not None else []
        return min(bounds)


@dataclass
class Configuration:
    name: str
    corners: dict                # name: [[corner]] table
    rows: dict                   # name: Row
    benches: dict                # name: [[bench]] table
    layouts: tuple               # cells with a layout key


def corners_of(entry, corners):
    """A row's corners: its own list, else every corner, else for a mismatch row the typical one alone."""
    if "corners" in entry:
        return tuple(entry["corners"])
    return (TYPICAL,) if entry.get("samples") else tuple(corners)


def read_configuration(files, name):
    limits_path = f"signoff/{name}.limits.toml"
    limits = read_toml(files, limits_path)
    setup = read_toml(files, f"signoff/{name}.toml")
    if setup.get("include") != limits_path:
        raise MeasureError(f"signoff/{name}.toml does not include {limits_path}")
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if TYPICAL not in corners:
        raise MeasureError(f"{limits_path} has no corner {TYPICAL}")
    rows = {}
    own = [(entry, f"signoff/{name}.toml") for entry in setup.get("spec", [])]
    for entry, source in [(entry, limits_path) for entry in limits.get("spec", [])] + own:
        if "min" not in entry and "max" not in entry:
            raise MeasureError(f"{source}: row {entry.get('name')} has no limit")
        row = Row(name, entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                  entry.get("about", ""), entry.get("stretch", False), corners_of(entry, corners),
                  entry.get("reason", ""), entry.get("samples", 0), entry.get("statistic", "worst"))
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise MeasureError(f"{source}: row {row.name} names unknown corners {unknown}")
        if row.name in rows:
            raise MeasureError(f"{source}: row {row.name} is written twice")
        rows[row.name] = row
    if not rows:
        raise MeasureError(f"{limits_path} has no [[spec]] row")
    benches = {bench["name"]: bench for bench in setup.get("bench", [])}
    layouts = tuple(cell["name"] for cell in setup.get("cell", []) if cell.get("layout"))
    return Configuration(name, corners, rows, benches, layouts)


def read_pending(files):
    pending = []
    for line in files.read("signoff/pending").decode().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


# VALUES

@dataclass
class Value:
    value: float
    where: str
    corner: str
    netlist: str


def read_values(path, rows):
    """{row: [Value]} of a values.csv; every row of the limits file is a key, with no value where none was measured."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasureError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
    values = {name: [] for name in rows}
    for number_of_line, fields in enumerate(lines[1:], start=2):
        where_in_file = f"{path}:{number_of_line}"
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{where_in_file}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        row = rows.get(name)
        if row is None:
            raise MeasureError(f"{where_in_file}: no row {name!r} in the limits file")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{where_in_file}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{where_in_file}: {name} is not finite")
        if unit != row.unit:
            raise MeasureError(f"{where_in_file}: unit {unit!r}, the row's is {row.unit!r}")
        if netlist not in NETLISTS:
            raise MeasureError(f"{where_in_file}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if corner not in row.corners:
            raise MeasureError(f"{where_in_file}: {name} at {where!r}, which is none of its corners")
        values[name].append(Value(value, where, corner, netlist))
    return values


@dataclass
class Summary:
    least: float
    typical: float               # worst value at the typical corner, None if it has none
    greatest: float
    worst: Value
    by_corner: dict              # corner: worst value there


def summarise(row, values):
    """Least, typical and greatest value of a row, and its worst against the limit; None without a value."""
    if not values:
        return None
    by_corner = {}
    for one in values:
        if one.corner not in by_corner or row.margin(one.value) < row.margin(by_corner[one.corner]):
            by_corner[one.corner] = one.value
    worst = min(values, key=lambda one: row.margin(one.value))
    numbers = [one.value for one in values]
    return Summary(min(numbers), by_corner.get(TYPICAL), max(numbers), worst, by_corner)


# REPORT AND LOG

def read_report(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "figures", "inputs", "not_run"):
        if key not in report:
            raise MeasureError(f"{path}: no {key}")
    if report["name"] != name:
        raise MeasureError(f"{path}: the report of {report['name']}, not {name}")
    if "spec" in report["not_run"] or "spec" not in report["checks"]:
        raise MeasureError(f"{path}: the run did not judge the specification")
    return report


def read_log(path):
    """The exit status on the log's last line, 'exit N'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    match = re.fullmatch(r"exit (\d+)", lines[-1].strip()) if lines else None
    if not match:
        raise MeasureError(f"{path}: the last line is not 'exit N', so the run had not finished")
    return int(match[1])


def check_against_report(configuration, summaries, report):
    """The worst value and the verdict of each row must be those that signoff reported."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    for row in configuration.rows.values():
        summary = summaries[row.name]
        figure = report["figures"].get(f"spec.{row.name}", report["figures"].get(f"spec.{row.name}.schematic"))
        if summary is not None and figure != summary.worst.value:
            raise MeasureError(f"{configuration.name}: {row.name} is {summary.worst.value!r} in values.csv "
                               f"and {figure!r} in report.json")
        if summary is None and figure is not None:
            raise MeasureError(f"{configuration.name}: {row.name} has a figure in report.json and no value")
        if row.stretch:
            continue
        item = items.get(row.name)
        if item is None:
            raise MeasureError(f"{configuration.name}: report.json judged no row {row.name}")
        met = summary is not None and row.margin(summary.worst.value) >= 0
        if (item["status"] == "pass") != met:
            raise MeasureError(f"{configuration.name}: {row.name} is {item['status']} in report.json, "
                               f"and {'met' if met else 'not met'} by its values")


# BENCH RUNS

def bench_folders(configuration_folder, bench, corner=None):
    root = Path(configuration_folder) / "spec" / bench
    folders = sorted(path for path in root.glob("*") if path.is_dir()) if root.is_dir() else []
    if corner is not None:
        folders = [path for path in folders if path.name == corner]
    if not folders:
        raise MeasureError(f"{root}: no run" + f" at {corner}" * (corner is not None))
    return folders


def bench_figures(configuration_folder, bench, corner):
    """The figures that a bench printed at a corner: post.log of a deck, command.log of a command."""
    folder = bench_folders(configuration_folder, bench, corner)[0]
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return read_figures(folder / name)
    raise MeasureError(f"{folder}: neither post.log nor command.log")


def run_cells(path):
    """{cell: extracted} of a run's cells.spice, without the kit's standard cells."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    cells, previous = {}, ""
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match and not match[1].startswith("sg13g2_"):
            heading = re.fullmatch(r"\*\s*(\S+?)(, extracted by \w+)?\s*", previous)
            if not heading or heading[1] != match[1]:
                raise MeasureError(f"{path}: no heading line names {match[1]}")
            cells[match[1]] = bool(heading[2])
        previous = line
    return cells


# command benches that no corner bears on, by what they run
LOGIC_SOURCES = {
    "sequencer": "RTL in Icarus",
    "flow": "routed sequencer (OpenROAD)",
}
# command benches whose figures are the model's; the others simulate their cells
MODEL_BENCHES = {"model"}


def source_of(configuration, configuration_folder, row, netlists):
    """Where a row's figure comes from: the model, an extracted layout or the schematic."""
    setup = configuration.benches.get(row.bench)
    if setup is None:
        raise MeasureError(f"{configuration.name}: no [[bench]] {row.bench} for {row.name}")
    found = {tuple(sorted(run_cells(folder / "cells.spice").items()))
             for folder in bench_folders(configuration_folder, row.bench)}
    if len(found) != 1:
        raise MeasureError(f"{configuration.name}: the runs of {row.bench} hold different netlists")
    cells = dict(found.pop())
    extracted = [cell for cell, drawn in cells.items() if drawn]
    schematic = [cell for cell, drawn in cells.items() if not drawn]
    undrawn = [cell for cell in extracted if cell not in configuration.layouts]
    if undrawn:
        raise MeasureError(f"{configuration.name}: {row.bench} ran an extraction of {undrawn}, which has no layout key")
    if "layout" in netlists and schematic or "schematic" in netlists and not schematic:
        raise MeasureError(f"{configuration.name}: {row.name} is on the {'/'.join(sorted(netlists))} netlist, "
                           f"and its runs hold {sorted(cells)}")
    if "no_corners" in setup and row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench], cells
    if row.bench in MODEL_BENCHES:
        return "model", cells
    if not cells:
        return "command bench", cells
    source = f"extracted {', '.join(extracted)}" if extracted else "schematic"
    if "no_corners" in setup:
        source += ", at the bench's own corner"
    return source, cells


# FORMATS

def number(value, digits=4):
    if value is None:
        return "no value"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def volts(value):
    return f"{value:.1f}" if round(value * 10, 9).is_integer() else f"{value:g}"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def engineering(value, unit):
    for prefix, scale in (("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
                          ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999 or scale == 1.0 and abs(value) >= 0.1:
            return f"{number(value / scale, 3)} {prefix}{unit}"
    return f"{number(value, 3)} {unit}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


# FIXTURE AND PINS

def board_elements(text):
    """{instance: (nodes, value)} of the board fixture's plain two-terminal lines."""
    elements = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+" or line.lower().startswith("b"):
            continue
        words = line.split()
        if len(words) == 4 and words[0][0].lower() in "rclvi" and not words[0].lower().startswith("x"):
            elements[words[0].lower()] = (tuple(words[1:3]), words[3])
    return elements


def board_value(elements, name):
    if name not in elements:
        raise MeasureError(f"the board fixture has no {name}")
    return elements[name][1]


def subcircuit_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\b(.*(?:\n\+.*)*)", text)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match[1].replace("\n+", " ").split()


# FIGURES FROM THE RUN

def settle_of(configuration, bench):
    match = re.search(r"--settle-ns\s+(\S+)", configuration.benches[bench].get("post", ""))
    if not match:
        raise MeasureError(f"bench {bench} names no --settle-ns")
    return float(match[1])


def slot_period_s(folder):
    """Median time between select edges of a frame run."""
    table_of_run = read_table(Path(folder) / "frame.txt", COLUMNS)
    rises = [rise for rise, _ in select_rises(table_of_run)]
    if len(rises) < CELLS:
        raise MeasureError(f"{folder}: {len(rises)} selects in the frame, not {CELLS}")
    return float(np.median(np.diff(rises)))


def sampling_window(latest_ns, next_clock_ns):
    """Delays after the rising clk at which out is valid at every corner: from the latest sampling
    instant, taken up to the next 0.1 ns, to the earliest clk of the next slot."""
    if not latest_ns or not next_clock_ns:
        raise MeasureError("no sampling instant or no next clk to bound the window")
    start = math.ceil(round(max(latest_ns) * 10, 6)) / 10
    end = min(next_clock_ns)
    if start >= end:
        raise MeasureError(f"out is sampled {max(latest_ns):.2f} ns after the rising clk, at or after the next "
                           f"slot's clk at {end:.2f} ns")
    return start, end


def level_name(volts_from_vmid):
    """A written sample as the documents name it: +FS, -FS or its level about vmid."""
    if math.isclose(abs(volts_from_vmid), FULL_SCALE_V / 2, abs_tol=1e-6):
        return "+FS" if volts_from_vmid > 0 else "-FS"
    if math.isclose(volts_from_vmid, 0, abs_tol=1e-6):
        return "vmid"
    return f"vmid {'+' if volts_from_vmid > 0 else '-'} {number(abs(volts_from_vmid))} V"


def slot_run(folder):
    return read_table(Path(folder) / "frame.txt", COLUMNS), read_samples(Path(folder) / "written.txt", CELLS)


def offset_statistics(configuration, folder):
    rows = [configuration.rows[name] for name, *_ in OFFSET_LEVELS]
    counts = {row.samples for row in rows}
    if len(counts) != 1 or not counts.pop():
        raise MeasureError("the offset rows do not share one count of samples")
    samples = read_run(folder, rows[0].bench, rows[0].samples, tuple(row.quantity for row in rows))
    return samples, offset_figures(samples)


@dataclass
class Record:
    figures: dict                # mode: {figure: value}
    errors: dict                 # mode: slot errors (% of full scale), frames x cells
    parameters: Path
    corner: str
    frames: int
    own_bench: bool              # parameters from a model bench of its own, not from this run


def read_record(path, run, frames):
    """A model record, model.record's output, checked by running the model again on its parameters."""
    path = Path(path)
    if path.is_dir():
        models = sorted((path / "spec" / "model").glob("*/parameters.json"))
        if len(models) != 1:
            raise MeasureError(f"{path}: {len(models)} model runs, not one")
        parameters_path, record_path, own_bench = models[0], path / RECORD_NAME, True
    else:
        parameters_path = Path(run) / PORT / "spec" / "model" / TYPICAL / "parameters.json"
        record_path, own_bench = path, False
    if not parameters_path.is_file():
        raise MeasureError(f"{parameters_path}: no such file")
    printed = read_figures(record_path)
    absent = [f"frames_{mode}_{name}" for mode in MODES for name in RECORD_FIGURES if f"frames_{mode}_{name}" not in printed]
    if absent:
        raise MeasureError(f"{record_path}: no {', '.join(absent)}")
    fitted = model_parameters.load(parameters_path)
    figures, errors = {}, {}
    for mode in MODES:
        storage, bus, core, timing = fitted.mode(mode)
        generator = np.random.default_rng(model_frames.FRAME_SEED)
        samples = generator.uniform(-model_frames.FULL_SCALE, model_frames.FULL_SCALE, size=(frames, CELLS))
        read, settled = read_slots(storage, bus, core, timing, samples)
        errors[mode] = np.abs(error_pct(read[:, :, 0], settled, fitted.gain(mode)))
        worst = errors[mode].max(axis=1)
        again = {
            "worst_pct": errors[mode].max(),
            "frame_worst_median_pct": np.median(worst),
            "frame_worst_p99_pct": np.percentile(worst, 99),
            "slot_median_pct": np.median(errors[mode]),
            "slot_p99_pct": np.percentile(errors[mode], 99),
            "slots_over_0p1_pct": np.mean(errors[mode] > 0.1) * 100,
        }
        figures[mode] = {}
        for name in RECORD_FIGURES:
            key = f"frames_{mode}_{name}"
            if printed[key] != float(f"{float(again[name]):.6g}"):
                raise MeasureError(f"{record_path}: {key} is {printed[key]:g}, and {frames} frames on "
                                   f"{parameters_path} give {float(again[name]):.6g}")
            figures[mode][name] = printed[key]
    return Record(figures, errors, parameters_path, fitted.corner, frames, own_bench)


# RUN FOLDER

@dataclass
class Run:
    folder: Path
    configurations: dict         # name: Configuration
    values: dict                 # name: {row: [Value]}
    summaries: dict              # name: {row: Summary or None}
    sources: dict                # name: {row: (text, cells)}
    reports: dict                # name: report.json
    pending: list
    exit_status: int
    date: datetime.datetime
    inputs: int = 0              # input files of the run
    untracked: tuple = ()        # of them, those that the project files do not hold


def read_run_folder(folder, files):
    folder = Path(folder)
    run = Run(folder, {}, {}, {}, {}, {}, read_pending(files), read_log(folder / LOG_NAME), None)
    for name in CONFIGURATIONS:
        configuration = read_configuration(files, name)
        report = read_report(folder / name / "report.json", name)
        values = read_values(folder / name / "spec" / "values.csv", configuration.rows)
        summaries = {row: summarise(configuration.rows[row], found) for row, found in values.items()}
        check_against_report(configuration, summaries, report)
        run.sources[name] = {row.name: source_of(configuration, folder / name, row, {one.netlist for one in values[row.name]})
                             for row in configuration.rows.values() if values[row.name]}
        run.configurations[name], run.reports[name] = configuration, report
        run.values[name], run.summaries[name] = values, summaries
    inputs = {}
    for report in run.reports.values():
        for path, digest in report["inputs"].items():
            if inputs.setdefault(posixpath.normpath(path), digest) != digest:
                raise MeasureError(f"the two configurations read different versions of {path}")
    run.inputs, run.untracked = len(inputs), check_inputs(files, inputs)
    stamp = (folder / PORT / "report.json").stat().st_mtime
    run.date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
    return run


# DOCUMENT

PINS = (
    ("vdd, vss", "supply", "{vdd}", "analog supply and ground"),
    ("vdd_logic", "supply", "{vdd_logic}", "sequencer and the level shifters' inputs"),
    ("vmid", "analog in", "vdd/2", "mid-supply reference of the bus reset"),
    ("iref", "analog in", "{iref} into the pin", "reference current of the bias generator"),
    (f"in0 to in{CELLS - 1}", "analog in", "vmid +- {half_scale}", "samples, tracked while the port is idle"),
    ("out", "analog out", "vmid +- {half_scale} x gain", "port output, valid {out_window}"),
    ("clk", "logic in", "{clock}", "slot clock"),
    ("reset_n", "logic in", "", "asynchronous reset of the sequencer, active low"),
    ("start", "logic in", "", "starts a frame when ready"),
    ("mode", "logic in", "", "0 fast, 1 slow (half rate, half bias)"),
    ("enable", "logic in", "", "1 switches on the bias generator's outputs"),
    ("busy", "logic out", "", f"high during the {CELLS} read slots"),
    ("ready", "logic out", "", "high once the bias has settled after enable or a mode change"),
)

BLOCK_DIAGRAM = r"""
```
 in[k] --[write TG]--+-- Cs (cap_cmim)                      storage_cell x32
           track     |
                 [read TG] <-- select[k] <-- level_shifter <--+
                     |                                         |
 vmid --R-- Cres --[reset TG]-- bus                      sequencer (vdd_logic)
                    bus_reset    |                       clk reset_n start
        +------------------------+----------------+       mode enable
        | driver_core, unity-gain follower        |       -> busy ready
        |  in+ = bus, in- = out (vmid in hold)    |
        |  input_stage    N and P pairs           |
        |  summing_stage  folded cascode          |
        |  output_stage   floating class AB       |
        +------------------------+----------------+
                                 out --- load to the board's mid-supply
 iref -- bias_generator (enable, half bias) -- four bias currents to the core
```
"""


def pin_ports(name):
    if name == f"in0 to in{CELLS - 1}":
        return [f"in{index}" for index in range(CELLS)]
    return [part.strip() for part in name.split(",")]


def corner_range(corners, key):
    numbers = [float(corner["params"][key]) if key == "vdd_logic" else float(corner[key]) for corner in corners.values()]
    return min(numbers), max(numbers)


class Datasheet:
    def __init__(self, run, files, commit, command, plots_folder, records=None, layout_png=None):
        self.run = run
        self.files = files
        self.commit = commit
        self.command = command
        self.plots = Path(plots_folder)
        self.records = records
        self.layout_png = layout_png
        self.port = run.configurations[PORT]
        self.board = {}
        self.lines = []
        self.missing = []

    def add(self, *lines):
        self.lines.extend(lines)

    def paragraph(self, text):
        self.add(text, "")

    def picture(self, name, caption):
        self.add(f"![{caption}]({self.plots.name}/{name})", "")

    # HEADER AND DESIGN

    def header(self):
        verdicts = ", ".join(f"{name} {self.run.reports[name]['verdict']}" for name in CONFIGURATIONS)
        self.add("<!-- Generated by measure/datasheet.py: do not edit by hand. -->", "")
        self.add("# Arkod datasheet", "")
        self.paragraph(
            f"This file is generated by `{self.command}` from the sign-off run of commit {self.commit[:7]} "
            f"(report.json written {self.run.date:%Y-%m-%d %H:%M} UTC, run log ending in exit {self.run.exit_status}, "
            f"verdicts {verdicts}). Of the run's {self.run.inputs} input files, the "
            f"{self.run.inputs - len(self.run.untracked)} that the commit holds match it"
            + (f", and the run built the others ({', '.join(self.run.untracked)})" if self.run.untracked else "")
            + ". This file must not be edited by hand: change the script and run the command again.")

    def design(self, clock_hz):
        corners = self.port.corners
        vdd = corner_range(corners, "vdd")
        logic = corner_range(corners, "vdd_logic")
        self.add("## Design", "")
        self.paragraph(
            f"Arkod is the analog readout port of a strip-sensor readout chip on IHP SG13G2. It holds {CELLS} samples "
            "on MIM capacitors and drives them off chip one after another, one a slot, through a rail-to-rail "
            "class-AB follower with floating class-AB control. At the start of each slot the bus is reset to vmid "
            "while the follower holds its output, then the selected cell shares its charge with the bus and the "
            "follower settles to it. The mode pin halves the rate and every bias current for slow belts. The analog "
            "side is built from sg13_hv devices, the readout sequencer from sg13g2_stdcell cells.")
        self.add(*BLOCK_DIAGRAM.strip("\n").splitlines(), "")
        self.add("### Pins", "")
        values = {
            "vdd": f"{volts(vdd[0])} to {volts(vdd[1])} V",
            "vdd_logic": f"{volts(logic[0])} to {volts(logic[1])} V",
            "iref": self.part("iref", "A"),
            "half_scale": f"{number(FULL_SCALE_V / 2)} V",
            "clock": f"{number(clock_hz / 1e6, 3)} MHz in the benches",
            "out_window": (f"{self.windows['fast'][0]:.1f} to {self.windows['fast'][1]:.1f} ns after the rising "
                           f"clk in fast mode and {self.windows['slow'][0]:.1f} to {self.windows['slow'][1]:.1f} ns "
                           "in slow mode"),
        }
        listed = [port for name, *_ in PINS for port in pin_ports(name)]
        ports = subcircuit_ports(self.files.read("analog/arkod.sp").decode(), "arkod")
        if sorted(listed) != sorted(ports):
            raise MeasureError(f"the pin table and the arkod subcircuit differ in {sorted(set(listed) ^ set(ports))}")
        self.add(*table(["pin", "kind", "range", "function"],
                        [(name, kind, text.format(**values), function.format(**values))
                         for name, kind, text, function in PINS]), "")

    def part(self, name, unit):
        return engineering(spice_number(board_value(self.board, name)), unit)

    def conditions(self, slot):
        corners = self.port.corners
        vdd, logic, temperature = (corner_range(corners, key) for key in ("vdd", "vdd_logic", "temp"))
        self.add("## Operating conditions", "")
        self.paragraph(
            "Every bench runs the port on the board fixture below (benches/fixture/board.inc), at the corners of "
            "the specification. Full scale is the input range about vmid, and every error in % is referred to the "
            "input: the output error over the measured gain and over full scale.")
        rows = [
            ("analog supply vdd", f"{volts(vdd[0])} to {volts(vdd[1])} V, {self.part('rsupply', 'Ohm')} source"),
            ("logic supply vdd_logic", f"{volts(logic[0])} to {volts(logic[1])} V, {self.part('rlogic', 'Ohm')} source"),
            ("temperature", f"{temperature[0]:g} to {temperature[1]:g} C"),
            ("full scale", f"{number(FULL_SCALE_V)} V, vmid +- {number(FULL_SCALE_V / 2)} V"),
            ("vmid source", f"{board_value(self.board, 'vmid_source').strip('{}')} through {self.part('rmid', 'Ohm')}, "
                            f"{self.part('cmid', 'F')} on the board, {self.part('lbond', 'H')} of bond wire to the pin"),
            ("reference current", f"{self.part('iref', 'A')} into iref, {self.part('rref', 'Ohm')} across the source"),
            ("reference pin capacitance", f"{self.part('cref_pin', 'F')} (pad, package and board)"),
            ("output load", f"{self.part('rload', 'Ohm')} to the board's mid-supply "
                            f"({board_value(self.board, 'vboard').strip('{}')}), {self.part('cload', 'F')} and "
                            f"{self.part('cpad', 'F')} of pad to ground"),
            ("slot", f"{number(slot['fast'] * 1e9, 3)} ns in fast mode, {number(slot['slow'] * 1e9, 3)} ns in slow "
                     "mode, between select edges of the frame benches at tt"),
        ]
        self.add(*table(["condition", "value"], rows), "")
        corner_rows = []
        for name, corner in corners.items():
            passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
            corner_rows.append((name, corner["process"], volts(corner["vdd"]), volts(corner["params"]["vdd_logic"]),
                                f"{corner['temp']:g}", passives))
        self.paragraph("The corners:")
        self.add(*table(["corner", "MOS", "vdd (V)", "vdd_logic (V)", "temperature (C)", "res/cap/hbt"], corner_rows), "")
        self.paragraph(
            "Gates that swing rail to rail use the lengths for which the kit rates 3.3 V. The highest supply of "
            f"the corners, {volts(vdd[1])} V, lies above that rating.")
        self.out_timing()

    def timing(self):
        """Select delays and the full-scale changes sampled at fixed delays after the rising clk."""
        self.windows, self.timings, self.latest = {}, {}, {}
        for mode in MODES:
            settle_ns = settle_of(self.port, f"slot_{mode}")
            if settle_of(self.port, f"frame_{mode}") != settle_ns:
                raise MeasureError(f"frame_{mode} and slot_{mode} settle for different times")
            runs = {corner: slot_run(bench_folders(self.run.folder / PORT, f"slot_{mode}", corner)[0])
                    for corner in self.port.corners}
            bounds = {corner: clock_timed_figures(*run, [settle_ns]) for corner, run in runs.items()}
            latest = [figures["select_ns"] + settle_ns for figures in bounds.values()]
            for folder in bench_folders(self.run.folder / PORT, f"frame_{mode}"):
                latest.append(bench_figures(self.run.folder / PORT, f"frame_{mode}", folder.name)["sample_ns"])
            start, end = sampling_window(latest, [figures["next_clock_ns"] for figures in bounds.values()])
            delays = [settle_ns, start, end]
            self.windows[mode], self.latest[mode] = (start, end), max(latest)
            self.timings[mode] = {corner: clock_timed_figures(*run, delays) for corner, run in runs.items()}

    def out_timing(self):
        corners = list(self.port.corners)
        settle = {mode: settle_of(self.port, f"slot_{mode}") for mode in MODES}
        fast_start, fast_end = self.windows["fast"]
        slow_start, slow_end = self.windows["slow"]
        naive = {corner: figures["errors_pct"][settle["fast"]] for corner, figures in self.timings["fast"].items()}
        worst = max(naive, key=lambda corner: abs(naive[corner]))
        self.add("### Timing of out", "")
        self.paragraph(
            "The sequencer raises a cell's select on a rising clk, and the slot error rows time the settling from "
            "that select edge at the sequencer's output (net sel_l<k> of the arkod subcircuit, at vdd_logic/2), "
            "which no pin shows. The select reaches its switch later, through its level shifter. Out is valid from "
            f"{settle['fast']:g} ns after the select edge ({settle['slow']:g} ns in slow mode) until the rising clk "
            "of the next slot, which begins the next bus reset and hold.")
        self.paragraph(
            "An ADC that samples out at a fixed delay after the rising clk must therefore sample within the window "
            f"that every corner leaves, from {fast_start:.1f} to {fast_end:.1f} ns in fast mode and from "
            f"{slow_start:.1f} to {slow_end:.1f} ns in slow mode. It opens at the settling time after the latest "
            "select of the frame and slot benches over the corners, taken up to the next 0.1 ns. That select follows "
            f"the rising clk by {self.latest['fast'] - settle['fast']:.2f} ns in fast mode and "
            f"{self.latest['slow'] - settle['slow']:.2f} ns in slow mode. Sampled "
            f"{settle['fast']:g} ns after the rising clk instead, a full-scale change in fast mode reads "
            f"{abs(naive[worst]):.2f} % of full scale off at {worst}.")
        frame = {corner: bench_figures(self.run.folder / PORT, "frame_fast", corner) for corner in corners}
        rows = [("select at its switch, fast mode, frame_fast (ns)",
                 *[f"{frame[corner]['select_delay_ns']:.2f}" for corner in corners]),
                ("next bus reset at its switch, fast mode, frame_fast (ns)",
                 *[f"{frame[corner]['window_ns']:.2f}" for corner in corners])]
        for mode in MODES:
            figures = self.timings[mode]
            rows.append((f"select at the sequencer's output, {mode} mode (ns)",
                         *[f"{figures[corner]['select_ns']:.2f}" for corner in corners]))
            for delay in figures[corners[0]]["errors_pct"]:
                rows.append((f"out sampled {delay:.1f} ns after the rising clk, {mode} mode (% FS)",
                             *[f"{figures[corner]['errors_pct'][delay]:+.3f}" for corner in corners]))
        self.paragraph(
            "Every delay in the table is timed from the rising clk at the clk pin (vdd_logic/2) that raised the "
            "select. The two switch rows are the latest select and the earliest bus reset of the frame_fast run, "
            "each at mid-supply on its switch's gate. The other rows are read from the slot_fast and slot_slow "
            "runs, and each error is the larger of the two full-scale changes, with its sign, against its "
            "reference as in Settling.")
        self.add(*table(["", *corners], rows), "")

    # SPECIFICATION

    def status(self, row, summary):
        items = {item["name"]: item for item in self.run.reports[row.configuration]["checks"]["spec"]["items"]}
        item = items.get(row.name, {})
        word = "no value" if summary is None else "met" if row.margin(summary.worst.value) >= 0 else "missed"
        word += ", stretch" * row.stretch + ", pending" * ("pending" in item)
        if summary is None and item.get("text"):
            word += f" ({item['text']})"
        return word

    def specification(self):
        short = self.commit[:7]
        self.add("## Specification", "")
        self.paragraph(
            "Each row of both configurations, signoff/arkod.limits.toml for the port and "
            "signoff/driver_core.limits.toml for the drawn driver core alone, then the rows that each configuration "
            "adds in its own file. Least and greatest are taken over "
            "every corner that the row runs at, typical is the worst value at tt. A row marked stretch gates nothing.")
        rows, schematic = [], set()
        for name in CONFIGURATIONS:
            configuration = self.run.configurations[name]
            for row in configuration.rows.values():
                summary = self.run.summaries[name][row.name]
                if summary is None:
                    rows.append((row.name, "no value", "no value", "no value", row.limit, row.unit, "no run",
                                 f"{short} {name}", self.status(row, summary)))
                    continue
                source, cells = self.run.sources[name][row.name]
                schematic |= {cell for cell, drawn in cells.items() if not drawn}
                if row.samples:
                    corners = f"{row.statistic} of {row.samples} samples at {', '.join(summary.by_corner)}"
                elif "no_corners" in configuration.benches[row.bench]:
                    corners = "one run"
                elif list(summary.by_corner) == [TYPICAL]:
                    corners = "tt only"
                else:
                    corners = f"{len(summary.by_corner)} corners"
                typical = number(summary.typical) if summary.typical is not None else "no tt value"
                rows.append((row.name, number(summary.least), typical, number(summary.greatest), row.limit, row.unit,
                             f"{source}, {corners}", f"{short} {name}", self.status(row, summary)))
        self.add(*table(["row", "least", "typical", "greatest", "limit", "unit", "from", "run", "status"], rows), "")
        if schematic:
            self.paragraph(
                "Extracted means that the bench ran Magic's extraction of the drawn block (wiring capacitance "
                f"only) and the schematics of the other blocks it holds ({', '.join(sorted(schematic))}), as each "
                "run's cells.spice lists them. Model means that the figure is the port model's, set against the "
                "transistors at the same corner.")
        self.add("### Row definitions", "")
        definitions = []
        for name in CONFIGURATIONS:
            for row in self.run.configurations[name].rows.values():
                corners = ", ".join(row.corners)
                definitions.append((row.name, f"`{row.figure}`", corners, row.about))
        self.add(*table(["row", "figure", "corners", "condition"], definitions), "")

    # PERFORMANCE

    def offset(self):
        folder = self.run.folder / PORT
        samples, figures = offset_statistics(self.port, folder)
        self.add("## Offset", "")
        self.paragraph(
            f"Input-referred offset before trim, over {figures['count']:.0f} mismatch samples at tt (seeds "
            f"{figures['seed_first']:.0f} to {figures['seed_last']:.0f}), from the offset bench: the held mid-scale "
            "sample over the gain, and the line through two held samples in each outer third of the range, "
            "where one input pair conducts alone. The interval is that of sigma at 95%.")
        rows = []
        for (name, quantity, level, pairs), prefix in zip(OFFSET_LEVELS, ("", "bottom_", "top_")):
            row = self.port.rows[name]
            sigma = self.run.summaries[PORT][name]
            if sigma is None:
                raise MeasureError(f"{name} has no value, while the offset samples are there")
            if not math.isclose(sigma.worst.value, figures[f"{prefix}sigma_mv"], rel_tol=1e-9):
                raise MeasureError(f"{name}: sigma {sigma.worst.value:g} in values.csv, "
                                   f"{figures[f'{prefix}sigma_mv']:g} from the samples")
            rows.append((level, pairs, f"{figures[f'{prefix}mean_mv']:.2f}", f"{figures[f'{prefix}sigma_mv']:.2f}",
                         f"{figures[f'{prefix}sigma_low95_mv']:.2f} to {figures[f'{prefix}sigma_high95_mv']:.2f}",
                         row.limit))
        self.add(*table(["level", "conducting", "mean (mV)", "sigma (mV)", "sigma, 95% interval (mV)", "sigma limit (mV)"],
                        rows), "")
        plot_datasheet.offsets(samples, [(quantity, level) for _, quantity, level, _ in OFFSET_LEVELS],
                               self.plots / "offset.png")
        self.picture("offset.png", "offset over the mismatch samples")

    def gain(self):
        row = self.port.rows["gain"]
        corners = list(self.port.corners)
        settle_ns = settle_of(self.port, "frame_fast")
        self.add("## Gain", "")
        self.paragraph(
            "The gain from stored sample to output is set by the charge sharing of the cell with the bus and the "
            f"follower's in+ gate. The linearity bench's figure is the slope of the endpoint line over {CELLS} levels. "
            f"The frame figure is the least-squares slope of the random frame, sampled {settle_ns:g} ns after each select.")
        linear = self.run.summaries[PORT]["gain"]
        rows = [("linearity bench", *[number(linear.by_corner.get(corner)) for corner in corners])]
        rows.append(("random frame, fast mode", *[number(bench_figures(self.run.folder / PORT, "frame_fast", corner)["gain"])
                                                  for corner in corners]))
        self.add(*table(["gain", *corners], rows), "")
        self.paragraph(f"The row's bounds ({row.limit}) are a budget and gate nothing.")

    def energy(self, slot):
        self.add("## Energy a sample", "")
        vdd = float(self.port.corners[TYPICAL]["vdd"])
        rows = []
        for mode in MODES:
            current = self.run.summaries[PORT][f"supply_{mode}"]
            if current is None or current.typical is None:
                raise MeasureError(f"supply_{mode} has no value at {TYPICAL}")
            energy = current.typical * 1e-3 * vdd * slot[mode]
            rows.append((mode, number(current.typical), f"{vdd:g}", number(slot[mode] * 1e9, 3), f"{energy * 1e12:.0f}"))
        self.paragraph(
            "The energy of one sample is the vdd current averaged over the read slots of a random frame (rows "
            "supply_fast and supply_slow at tt) times the supply of the tt corner times the slot time, taken "
            "between select edges in the same frame run. The current of vdd_logic (sequencer and shifter inputs) "
            "is not measured by any bench, so it is not included.")
        self.add(*table(["mode", "vdd current (mA)", "vdd (V)", "slot (ns)", "energy (pJ)"], rows), "")

    def settling(self):
        self.add("## Settling", "")
        settle_ns = settle_of(self.port, "slot_fast")
        frame_settle_ns = settle_of(self.port, "frame_fast")
        corners = list(self.port.corners)
        rows = []
        for corner in corners:
            figures = bench_figures(self.run.folder / PORT, "slot_fast", corner)
            rows.append((corner, f"{figures['error_up_pct']:+.3f}", f"{figures['error_down_pct']:+.3f}",
                         f"{figures['history_pct']:.3f}", f"{figures['gain']:.4f}"))
        written = read_samples(bench_folders(self.run.folder / PORT, "slot_fast", TYPICAL)[0] / "written.txt", CELLS)
        levels = [level_name(value) for value in written[:AFTER_PLUS + 1]]
        held = (UP + 1, DOWN + 1, AFTER_MINUS, AFTER_PLUS)
        self.paragraph(
            f"The slot_fast bench writes cells 0 to {AFTER_PLUS} with {', '.join(levels[:-1])} and {levels[-1]}, and "
            f"reads them in that order, keeping cells {', '.join(map(str, held[:-1]))} and {held[-1]} selected for "
            f"{HOLD_S * 1e6:g} us. The change up is cell {UP}, read right after {levels[UP - 1]}. Its reference is "
            f"the next cell, cell {UP + 1}, written with the same sample and read right after cell {UP}, so after a "
            f"sample equal to its own, and held. The output {settle_ns:g} ns after cell {UP}'s select is set against "
            f"cell {UP + 1}'s at the end of its hold. The change down is cell {DOWN}, read after "
            f"{levels[DOWN - 1]}, against cell {DOWN + 1} in the same way. Each figure therefore carries the "
            f"difference between the traces of the two previous samples, with its sign, and is neither the settling "
            f"of that read alone nor a bound on it. The history figure is the size of the difference that the "
            f"previous sample makes at {levels[AFTER_MINUS]}, cell {AFTER_PLUS}, read after "
            f"{levels[AFTER_PLUS - 1]}, against cell {AFTER_MINUS}, read after {levels[AFTER_MINUS - 1]}, both "
            f"held. The slot_slow bench does the same in slow mode at "
            f"{settle_of(self.port, 'slot_slow'):g} ns.")
        self.add(*table(["corner", "up (% FS)", "down (% FS)", "history (% FS)", "gain"], rows), "")
        folders = {corner: bench_folders(self.run.folder / PORT, "slot_fast", corner)[0] for corner in corners}
        plot_datasheet.steps(folders, settle_ns, self.plots / "slot_fast.png")
        self.picture("slot_fast.png", "full-scale changes at each corner")
        frame = bench_folders(self.run.folder / PORT, "frame_fast", TYPICAL)[0]
        figures = bench_figures(self.run.folder / PORT, "frame_fast", TYPICAL)
        self.paragraph(
            f"A random frame in fast mode at tt, sampled {frame_settle_ns:g} ns after each select: "
            f"{figures['wrong_slots']:.0f} wrong slots, worst slot {figures['worst_error_pct']:.3f} % of full scale, "
            f"gain {figures['gain']:.4f}, {figures['supply_ma']:.2f} mA.")
        plot_datasheet.frame(frame, self.plots / "frame_fast_tt.png", frame_settle_ns)
        self.picture("frame_fast_tt.png", "random frame at tt")

    def loop(self):
        self.add("## Loop gain", "")
        folder = bench_folders(self.run.folder / PORT, "stability", TYPICAL)[0]
        figures = bench_figures(self.run.folder / PORT, "stability", TYPICAL)
        cases = plot_datasheet.loop_gain(folder, figures, self.plots / "loop_gain.png")
        rows = [(mode, level, *[f"{figures[f'{name}_{mode}_{level}_{unit}']:.1f}" for name, unit in
                                (("crossover", "mhz"), ("pm", "deg"), ("gm", "db"))]) for mode, level in cases]
        self.paragraph(
            "The stability bench runs the follower loop as in a read (hold released, the feedback switch closed, "
            "cell 0 selected onto the bus, the port's load) and breaks it at the pairs' in- gates, where "
            "Middlebrook's double injection reads the loop gain whatever the impedances on either side of the "
            f"break. It runs both modes at {len(LEVELS)} output levels. The plot shows mid-scale and the level of "
            "least phase margin in each mode at tt.")
        self.add(*table(["mode", "level", "crossover (MHz)", "phase margin (deg)", "gain margin (dB)"], rows), "")
        self.picture("loop_gain.png", "loop gain at tt")
        margins = []
        for name, bench in ((PORT, "stability"), (CORE, "core_loop")):
            configuration = self.run.configurations[name]
            row = next(row for row in configuration.rows.values() if row.bench == bench)
            summary = self.run.summaries[name][row.name]
            if summary is None:
                raise MeasureError(f"{row.name} has no value, while its bench ran")
            margins.append((f"{row.name} ({name})", *[number(summary.by_corner.get(corner)) for corner in self.port.corners]))
        self.add(*table(["worst phase margin (deg)", *self.port.corners], margins), "")

    def model(self):
        self.add("## Port model", "")
        self.paragraph(
            "The port model (model/port.py) follows the read path one effect at a time, with parameters fitted "
            f"from block runs at each corner by the model bench. The bench also runs {BENCH_FRAMES:,} random frames "
            "a mode from a fixed seed, each from an idle port, and sets the model's full-scale changes against the "
            "transistors' (model_agreement).")
        corners = list(self.port.corners)
        bench = {corner: bench_figures(self.run.folder / PORT, "model", corner) for corner in corners}
        rows = [("model_agreement, delta_pct (%)", *[f"{bench[corner]['delta_pct']:.3f}" for corner in corners])]
        for mode in MODES:
            for name, text in (("worst_pct", "worst slot"), ("slot_p99_pct", "99th percentile of a slot")):
                numbers = [f"{bench[corner][f'frames_{mode}_{name}']:.3f}" for corner in corners]
                rows.append((f"{text}, {mode} mode (%)", *numbers))
        rows.append(("noise estimate (uV)", *[f"{bench[corner]['noise_uv']:.0f}" for corner in corners]))
        self.add(*table(["model bench", *corners], rows), "")
        if self.records is None:
            self.missing.append("model record: no --records was given")
            self.paragraph("No model record was given to this run of the script, so the distribution is not shown.")
            return
        record = self.records
        where = (f"the parameters of a model bench of its own at {record.corner} ({record.parameters})" if record.own_bench
                 else f"the parameters that the model bench fitted at {record.corner} in this run")
        self.paragraph(
            f"A record of {record.frames:,} random frames a mode (`python3 -m model.record PARAMETERS --frames "
            f"{record.frames}`) on {where}. The script runs the model again on the same parameters and seed for the "
            "plot, and stops if any figure differs from the record.")
        names = (("worst_pct", "worst slot"), ("frame_worst_median_pct", "median of a frame's worst slot"),
                 ("frame_worst_p99_pct", "99th percentile of a frame's worst slot"), ("slot_median_pct", "median slot"),
                 ("slot_p99_pct", "99th percentile of a slot"), ("slots_over_0p1_pct", "slots over 0.1 % (% of slots)"))
        self.add(*table(["figure (% of full scale)", *MODES],
                        [(text, *[f"{record.figures[mode][name]:.3f}" for mode in MODES]) for name, text in names]), "")
        plot_datasheet.model_errors(record.errors, self.plots / "model_errors.png")
        self.picture("model_errors.png", "model slot error over random frames")

    def layout(self):
        self.add("## Layout", "")
        report = self.run.reports[CORE]
        area = report["figures"].get("driver_core.area_um2")
        wiring = report["figures"].get("driver_core.wiring_fF")
        absent = [name for name in ("drc", "lvs", "pex") if name not in report["checks"]]
        if absent or area is None or wiring is None:
            raise MeasureError(f"{CORE}/report.json lacks {', '.join(absent) or 'the area or wiring figure'}")
        checks = ", ".join(f"{name.upper()} {report['checks'][name]['status']}" for name in ("drc", "lvs", "pex"))
        self.paragraph(
            "The driver core (input, summing and output stages with the inverting-input switches) is drawn by "
            "layout/driver_core.tcl from the kit's device generators, and every port bench simulates its "
            f"extraction. In this run: {checks}, {area:,.0f} um2, {wiring:,.0f} fF of extracted wiring capacitance.")
        if self.layout_png is None:
            self.missing.append("layout plot: doc/driver_core_layout.png is not there")
            self.paragraph("The plot of the layout (doc/driver_core_layout.png, `make layout-png`) is missing.")
        else:
            self.paragraph(f"![driver core layout]({self.layout_png})")

    # OPEN ITEMS

    def not_met(self):
        self.add("## Not met", "")
        rows = []
        pending_keys = {key for key, _ in self.run.pending}
        for name in CONFIGURATIONS:
            configuration = self.run.configurations[name]
            for check, result in self.run.reports[name]["checks"].items():
                for item in result["items"]:
                    if item["status"] == "pass":
                        continue
                    reason = item.get("pending", "not on the pending list")
                    row = configuration.rows.get(item["name"]) if check == "spec" else None
                    if row is not None and self.run.summaries[name][row.name] is None:
                        rows.append((f"{name} {row.name}", "no value", f"{item['text']}; {reason}"))
                    elif row is not None:
                        rows.append((f"{name} {row.name}", self.worst_text(row), reason))
                    else:
                        rows.append((f"{name} {check} {item['name']}", item["text"] or "no figure", reason))
            for row in configuration.rows.values():
                summary = self.run.summaries[name][row.name]
                if row.stretch and summary is not None and row.margin(summary.worst.value) < 0:
                    listed = " and stands in signoff/pending as stretch_rows" if "stretch_rows" in pending_keys else ""
                    rows.append((f"{name} {row.name}", self.worst_text(row), f"a stretch row, which gates nothing{listed}"))
        if rows:
            self.add(*table(["item", "figure", "reason"], rows), "")
        else:
            self.paragraph("Every check and row of both configurations is met.")
        rows = [(key, reason) for key, reason in self.run.pending if ":" not in key]
        if rows:
            self.paragraph("The items of signoff/pending that are not rows of the specification, as the commit lists them:")
            self.add(*table(["item", "state"], rows), "")

    def worst_text(self, row):
        worst = self.run.summaries[row.configuration][row.name].worst
        return f"{number(worst.value)} {row.unit} at {worst.where} (limit {row.limit})".replace("  ", " ")

    def write(self, path):
        slot = {mode: slot_period_s(bench_folders(self.run.folder / PORT, f"frame_{mode}", TYPICAL)[0])
                for mode in MODES}
        self.board = board_elements(self.files.read("benches/fixture/board.inc").decode())
        self.plots.mkdir(parents=True, exist_ok=True)
        self.timing()
        self.header()
        self.design(1 / slot["fast"])
        self.conditions(slot)
        self.specification()
        self.offset()
        self.gain()
        self.energy(slot)
        self.settling()
        self.loop()
        self.model()
        self.layout()
        self.not_met()
        while self.lines and not self.lines[-1]:
            self.lines.pop()
        Path(path).write_text("\n".join(self.lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's build/signoff folder, arkod/ and driver_core/, with its CI log, ci_out.log")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--records", help="model.record's output on the run's tt parameters, or a make model_record folder")
    parser.add_argument("--frames", type=int, default=1000, help="frames a mode of the record")
    parser.add_argument("--project", help="read signoff/, benches/ and analog/ from this folder in place of the commit")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    files = FolderFiles(args.project) if args.project else CommitFiles(ROOT, args.commit)
    commit = files.commit if not args.project else args.commit
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise MeasureError(f"{commit} is not a commit hash")
    run = read_run_folder(args.run, files)
    records = read_record(args.records, args.run, args.frames) if args.records else None
    out = Path(args.out)
    layout_png = out.parent / "driver_core_layout.png"
    words = ["python3 -m measure.datasheet", *(argv if argv is not None else sys.argv[1:])]
    sheet = Datasheet(run, files, commit, " ".join(words), out.parent / "datasheet", records,
                      layout_png.name if layout_png.is_file() else None)
    sheet.write(out)
    print(f"wrote {out}")
    for item in sheet.missing:
        print(f"missing: {item}", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main)
