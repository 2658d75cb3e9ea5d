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


def read_core(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "core_noise_uv":
            try:
                number = float(value)
            except ValueError:
                raise MeasureError(f"{path}: not a number: {value.strip()!r}") from None
            if not math.isfinite(number) or number <= 0:
                raise MeasureError(f"{path}: core noise {number} is not a positive number")
            return number
    raise MeasureError(f"{path}: no core_noise_uv line")


def main():
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    report(noise_figures(read_core(run_dir() / "noise.txt"), float(temperature)))


if __name__ == "__main__":
    main_guard(main)
