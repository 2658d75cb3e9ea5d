"""Output noise estimate: the core's integrated .noise plus the sampled kT/C of the cell and the bus."""

import math
import os

from measure.waves import MeasureError, main_guard, report, run_dir

BOLTZMANN = 1.380649e-23
CELL_F = 4e-12             # storage capacitor as designed
BUS_F = 0.5e-12            # bus capacitance budget, the largest allowed


def noise_figures(core_uv, temperature_c, cell_f=CELL_F, bus_f=BUS_F):
    kelvin = temperature_c + 273.15
    gain = cell_f / (cell_f + bus_f)
    cell_uv = gain * math.sqrt(BOLTZMANN * kelvin / cell_f) * 1e6
    bus_uv = bus_f / (cell_f + bus_f) * math.sqrt(BOLTZMANN * kelvin / bus_f) * 1e6
    return {
        "core_uv": core_uv,
        "cell_ktc_uv": cell_uv,
        "bus_ktc_uv": bus_uv,
        "output_uv": math.sqrt(core_uv ** 2 + cell_uv ** 2 + bus_uv ** 2),
    }


IDLE_TOLERANCE_V = 0.05   # the idle point: vmid at vdd/2 and out at vmid, each within 50 mV


def read_values(path):
    """The name = number lines of the deck's noise.txt."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: not a number: {value.strip()!r}") from None
    return values


def read_core(path):
    values = read_values(path)
    if "core_noise_uv" not in values:
        raise MeasureError(f"{path}: no core_noise_uv line")
    number = values["core_noise_uv"]
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{path}: core noise {number} is not a positive number")
    return number


def check_idle_point(path, vdd):
    """Refuses a .noise run whose operating point is not the idle follower's."""
    values = read_values(path)
    for name in ("out_op_v", "vmid_op_v"):
        if name not in values:
            raise MeasureError(f"{path}: no {name} line")
    vmid, out = values["vmid_op_v"], values["out_op_v"]
    if abs(vmid - vdd / 2) > IDLE_TOLERANCE_V:
        raise MeasureError(f"operating point has vmid at {vmid:.3f} V, not vdd/2 = {vdd / 2:.3f} V")
    if abs(out - vmid) > IDLE_TOLERANCE_V:
        raise MeasureError(f"operating point has out at {out:.3f} V, {1e3 * (out - vmid):.0f} mV from vmid")


def main():
    temperature = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    if temperature is None or vdd is None:
        raise MeasureError("SIGNOFF_TEMP or SIGNOFF_VDD is not set")
    path = run_dir() / "noise.txt"
    check_idle_point(path, float(vdd))
    report(noise_figures(read_core(path), float(temperature)))


if __name__ == "__main__":
    main_guard(main)
