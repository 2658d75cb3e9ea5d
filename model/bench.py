"""The model bench: block runs at the corner, the fit, the model's records and one transistor slot run."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from measure.slot import change_figures
from measure.waves import MeasureError, main_guard, read_samples, read_table, report
from model import fit, frames, parameters
from model.port import noise_uv

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("sequencer", "cell", "bus", "core", "core_step", "slot_fast")
FRAMES = 1000
ERROR_LINE = re.compile(r"^(Error|ERROR)\b")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_setup(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}", f".include {cells}"]
    (folder / "signoff_setup.inc").write_text("\n".join(lines) + "\n")


def simulate(folder, deck):
    """One block deck in the run folder; any ngspice error fails the bench."""
    log = folder / f"{deck}.log"
    started = children_cpu_s()
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "model" / f"{deck}.sp")],
                                cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    if status or errors:
        raise MeasureError(f"{deck}: ngspice stopped with status {status}" + (f": {errors[0]}" if errors else ""))
    return children_cpu_s() - started


def children_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def write_slot_stimulus(folder):
    """The transistor slot deck's control, placed at the sequencer's edges of this corner."""
    command = [sys.executable, str(ROOT / "benches" / "stimulus.py"), "model_slot",
               "--timing", str(folder / "sequencer.txt"), "--out", str(folder / "model_slot.inc")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise MeasureError(f"slot stimulus: {result.stderr.strip() or 'failed'}")


def agreement(model_changes, measured):
    """The model's difference from the transistors on each full-scale change, and the larger one."""
    differences = {}
    for name in ("up", "down"):
        key = f"error_{name}_pct"
        if key not in model_changes or key not in measured:
            raise MeasureError(f"no {key} to compare")
        difference = abs(model_changes[key] - measured[key])
        if not math.isfinite(difference):
            raise MeasureError(f"{key} is not a number")
        differences[f"delta_{name}_pct"] = difference
    differences["delta_pct"] = max(differences.values())
    return differences


def transistor_changes(folder):
    table = read_table(folder / "slot.txt", ("time", "out", "sel_any", "sel_index", "logic"))
    written = read_samples(folder / "written.txt", 5)
    return change_figures(table, written, settle_ns=20)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    write_setup(folder)
    for deck in DECKS:
        if deck == "core_step":
            fit.write_block_timing(folder)
        if deck == "slot_fast":
            write_slot_stimulus(folder)
        seconds = simulate(folder, deck)
        print(f"{deck}: {seconds:.1f} s of CPU", file=sys.stderr)

    fitted = fit.parameters_from(folder, environment("SIGNOFF_CORNER"), vdd, temperature)
    parameters.save(fitted, folder / "parameters.json")
    fitted = parameters.load(folder / "parameters.json")

    figures = {}
    model_changes = frames.slot_changes(fitted, "fast")
    measured = transistor_changes(folder)
    figures.update(agreement(model_changes, measured))
    for name, number in model_changes.items():
        figures[f"slot_fast_{name}"] = number
    for name, number in measured.items():
        figures[f"transistor_slot_fast_{name}"] = number

    for mode in ("fast", "slow"):
        for name, number in frames.random_frames(fitted, mode, FRAMES).items():
            figures[f"frames_{mode}_{name}"] = number
        figures[f"linearity_{mode}_pct"] = frames.linearity(fitted, mode)["deviation_pct"]
        core = fitted.core[mode]
        figures[f"slew_up_{mode}_v_per_us"] = core.slew_up_v_per_s / 1e6
        figures[f"slew_down_{mode}_v_per_us"] = core.slew_down_v_per_s / 1e6
        figures[f"gain_{mode}"] = fitted.gain(mode)
    storage, bus, core, _ = fitted.mode("fast")
    figures["noise_uv"] = noise_uv(fitted.core_noise_v, storage, bus, core, temperature)
    figures["cs_pf"] = storage.cs_f * 1e12
    figures["cpu_s"] = children_cpu_s() + time.process_time()
    report(figures)


if __name__ == "__main__":
    main_guard(main)
