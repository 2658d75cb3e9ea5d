"""The model's parameter file: one corner's fitted figures, written by the model bench."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from measure.waves import MeasureError
from model.port import Bus, Core, Storage, Timing, charge_gain


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    storage: Storage
    bus: Bus
    core: dict               # mode: Core
    timing: dict             # mode: Timing
    core_noise_v: float

    def mode(self, mode):
        return self.storage, self.bus, self.core[mode], self.timing[mode]

    def gain(self, mode):
        """Gain from stored sample to output at mid-scale: charge sharing times the follower's slope."""
        core = self.core[mode]
        slope = np.interp(0.0, core.transfer_in_v[1:], np.diff(core.transfer_out_v) / np.diff(core.transfer_in_v))
        return charge_gain(self.storage, self.bus, core) * slope


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if hasattr(value, "__dataclass_fields__"):
        return plain(asdict(value))
    return value


def save(parameters, path):
    Path(path).write_text(json.dumps(plain(parameters), indent=1) + "\n")


def build(kind, record, where):
    """A dataclass from a dict, every field present, lists as arrays, numbers finite."""
    if not isinstance(record, dict):
        raise MeasureError(f"{where}: expected a table of {kind.__name__} fields")
    values = {}
    for field in fields(kind):
        if field.name not in record:
            raise MeasureError(f"{where}: missing {field.name}")
        item = record[field.name]
        if field.type is np.ndarray:
            if not isinstance(item, list):
                raise MeasureError(f"{where}.{field.name}: not a list of numbers")
            try:
                item = np.array(item, float)
            except (TypeError, ValueError):
                raise MeasureError(f"{where}.{field.name}: not a list of numbers") from None
            if item.ndim != 1 or len(item) < 2 or not np.all(np.isfinite(item)):
                raise MeasureError(f"{where}.{field.name}: needs two or more finite numbers")
        else:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise MeasureError(f"{where}.{field.name}: not a number")
            item = float(item)
        values[field.name] = item
    return kind(**values)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(record, dict):
        raise MeasureError(f"{path}: not a parameter file")
    for key in ("corner", "temperature_c", "storage", "bus", "core", "timing", "core_noise_v"):
        if key not in record:
            raise MeasureError(f"{path}: missing {key}")
    modes = ("fast", "slow")
    for key in ("core", "timing"):
        if not isinstance(record[key], dict) or sorted(record[key]) != sorted(modes):
            raise MeasureError(f"{path}: {key} needs the modes fast and slow")
    parameters = Parameters(
        corner=str(record["corner"]),
        temperature_c=build_number(record, "temperature_c", path),
        storage=build(Storage, record["storage"], f"{path}: storage"),
        bus=build(Bus, record["bus"], f"{path}: bus"),
        core={mode: build(Core, record["core"][mode], f"{path}: core.{mode}") for mode in modes},
        timing={mode: build(Timing, record["timing"][mode], f"{path}: timing.{mode}") for mode in modes},
        core_noise_v=build_number(record, "core_noise_v", path),
    )
    if parameters.storage.cs_f <= 0:
        raise MeasureError(f"{path}: storage.cs_f is not positive")
    return parameters


def build_number(record, name, path):
    item = record[name]
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise MeasureError(f"{path}: {name} is not a number")
    return float(item)
