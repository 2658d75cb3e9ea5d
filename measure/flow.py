"""Routing violations and slack of the sequencer's routed design from the stock OpenROAD flow."""

import argparse
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from measure.waves import MeasureError, main_guard

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("results/ihp-sg13g2/sequencer/base")
DRC_REPORT = Path("reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs:( \S+)*")
BOX = re.compile(r"bbox = \( -?[\d.]+, -?[\d.]+ \) - \( -?[\d.]+, -?[\d.]+ \) on Layer \S+")


# REPORTS

def read_drc(path):
    """Count the detailed router's violations, three lines each."""
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) % 3:
        raise MeasureError(f"{path}: {len(lines)} lines do not make whole violations")
    for start in range(0, len(lines), 3):
        for pattern, line in zip((VIOLATION, SOURCES, BOX), lines[start:start + 3]):
            if not pattern.fullmatch(line):
                raise MeasureError(f"{path}: unparsed line {line!r}")
    return len(lines) // 3


def read_pairs(path, keys):
    """Read 'key value' lines; every key exactly once and nothing else."""
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in keys or fields[0] in values:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        values[fields[0]] = fields[1]
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def number(path, text, kind):
    try:
        value = kind(text)
    except ValueError:
        raise MeasureError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {text!r} is not a finite value, so nothing was timed")
    return value


def read_reports(folder):
    """Figures from the reports in folder, in print order."""
    folder = Path(folder)
    figures = {"drc_violations": read_drc(folder / "drc.rpt")}

    checks_path = folder / "checks.txt"
    checks = read_pairs(checks_path, ("antenna_violations", "unrouted_nets"))
    for key, text in checks.items():
        figures[key] = number(checks_path, text, int)
    figures["violations"] = figures["drc_violations"] + figures["antenna_violations"] + figures["unrouted_nets"]

    slacks = []
    for corner in LIBERTY:
        path = folder / f"timing_{corner}.txt"
        timing = read_pairs(path, ("corner", "setup_slack_ns", "hold_slack_ns"))
        if timing["corner"] != corner:
            raise MeasureError(f"{path}: corner {timing['corner']}, expected {corner}")
        for check in ("setup", "hold"):
            slack = number(path, timing[f"{check}_slack_ns"], float)
            figures[f"{check}_slack_{corner}_ns"] = slack
            slacks.append(slack)
    figures["worst_slack_ns"] = min(slacks)
    return figures


# OPENROAD RUNS

def openroad(script, log, **variables):
    environment = dict(os.environ, **{f"FLOW_{key.upper()}": str(value) for key, value in variables.items()})
    with open(log, "w") as handle:
        status = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        raise MeasureError(f"openroad {script.name} failed with status {status}, see {log}")


def write_reports(build, out):
    """Route checks and one OpenROAD session for each corner, with the flow's SPEF."""
    results = build / DESIGN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"missing {results / name}, run make flow")
    if not (build / DRC_REPORT).is_file():
        raise MeasureError(f"missing report {build / DRC_REPORT}")
    shutil.copyfile(build / DRC_REPORT, out / "drc.rpt")

    openroad(ROOT / "flow/checks.tcl", out / "checks.log", results=results, report=out / "checks.txt")
    libraries = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
    for corner, liberty in LIBERTY.items():
        openroad(ROOT / "flow/timing.tcl", out / f"timing_{corner}.log", results=results,
                 liberty=libraries / liberty, corner=corner, report=out / f"timing_{corner}.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--out", type=Path, help="report folder (default $SIGNOFF_DIR or BUILD/measure)")
    parser.add_argument("--reports", type=Path, help="read reports already written there, run nothing")
    arguments = parser.parse_args()

    if arguments.reports:
        folder = arguments.reports
    else:
        folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or arguments.build / "measure")
        folder.mkdir(parents=True, exist_ok=True)
        write_reports(arguments.build.resolve(), folder.resolve())

    for name, value in read_reports(folder).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main_guard(main)
