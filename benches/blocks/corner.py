#!/usr/bin/env python3
"""Writes the corner header and the ngspice start-up file that the block benches include."""

import argparse
import os
import sys
from pathlib import Path

# name: (MOS corner, resistor and capacitor corner, HBT, diode, temperature, vdd, vdd_logic)
CORNERS = {
    "tt": ("tt", "typ", "typ", "tt", 27, 3.3, 1.2),
    "slow": ("ss", "wcs", "wcs", "ss", 125, 3.0, 1.08),
    "fast": ("ff", "bcs", "bcs", "ff", -40, 3.6, 1.32),
    "slow_cold": ("ss", "wcs", "wcs", "ss", -40, 3.0, 1.08),
    "fast_hot": ("ff", "wcs", "wcs", "ff", 125, 3.0, 1.08),
    # crossings run outside CI
    "sf_cold": ("sf", "typ", "typ", "tt", -40, 3.6, 1.08),
    "fs_hot": ("fs", "typ", "typ", "tt", 125, 3.0, 1.32),
    "ff_hot": ("ff", "typ", "typ", "ff", 125, 3.0, 1.08),
    "ss_bcs": ("ss", "bcs", "typ", "ss", 27, 3.3, 1.2),
    "ff_wcs": ("ff", "wcs", "typ", "ff", 27, 3.3, 1.2),
    "sf_hot": ("sf", "typ", "typ", "tt", 125, 3.0, 1.08),
    "slow_bcs": ("ss", "bcs", "bcs", "ss", 125, 3.0, 1.08),
}


def header(name, kit):
    mos, passive, hbt, diode, temperature, vdd, logic = CORNERS[name]
    models = kit / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* corner {name}, written by benches/blocks/corner.py",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option seed=1",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".param vdd_logic={logic}",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/blocks")
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(root) / "ihp-sg13g2"
    osdi = sorted((kit / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        print(f"no OSDI models under {kit}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "corner.inc").write_text(header(args.corner, kit))
    (out / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    return 0


if __name__ == "__main__":
    sys.exit(main())
