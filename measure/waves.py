"""Reading the tables that the benches write, and finding edges in them."""

import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_V = 2.6


class MeasureError(RuntimeError):
    """A bench output that cannot be measured."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, required=()):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant * 1e9:.2f} ns lies outside the run")
    return float(np.interp(instant, time, signal))


def read_samples(path, count):
    """Lines 'sample INDEX VALUE' that a deck echoed, as a list in index order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] != "sample":
            raise MeasureError(f"{path}:{number}: not a sample line: {line!r}")
        try:
            index, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a sample line: {line!r}") from None
        values[index] = value
    if sorted(values) != list(range(count)):
        raise MeasureError(f"{path}: expected samples 0 to {count - 1}, found {sorted(values)}")
    return [values[index] for index in range(count)]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    """Runs a measurement, turning a MeasureError into a message and exit status 1."""
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
