import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NWELL = (31, 0)
ACTIVE = (1, 0)
INSTANCE_NAME = 61    # the GDS property in which Magic writes an instance's name
SUPPLY = "vdd"
SUBSTRATE = "vss"
CELL = "driver_core"
SCRIPT = "layout/driver_core.tcl"
DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"


class WellError(Exception):
    pass


@dataclass
class Device:
    kind: str
    fingers: int
    bulk: str


@dataclass
class Well:
    net: str
    area_um2: float
    perimeter_um: float
    x_um: float
    y_um: float
    devices: list = field(default_factory=list)


# DEVICES OF THE LAYOUT SCRIPT

def device_bulks(script):
    """Each MOS of the layout script's rows: its type, fingers and bulk net, by instance name."""
    path = Path(script)
    if not path.is_file():
        raise WellError(f"{script}: no such layout script")
    text = path.read_text()
    rows = re.search(r"^# ROWS\n(.*?)^# PLACEMENT\n", text, re.S | re.M)
    if rows is None:
        raise WellError(f"{script}: no '# ROWS' section ending at '# PLACEMENT'")

    # The rows are plain Tcl lists built with loops and variables, so tclsh evaluates them.
    listing = rows.group(1) + """
foreach row [lsort -integer [array names rows]] {
    foreach item $rows($row) {
        if {[lindex $item 0] eq "mos"} {puts [lmap k {1 2 5 9} {lindex $item $k}]}
    }
}
"""
    # tclsh goes on past an error in a script that it reads from stdin, so it reads a file
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as rows_file:
        rows_file.write(listing)
        rows_file.flush()
        result = subprocess.run(["tclsh", rows_file.name], capture_output=True, text=True)
    if result.returncode != 0:
        raise WellError(f"{script}: tclsh failed on the rows: {result.stderr.strip()}")
    devices = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) != 4 or not words[2].isdigit() or "{" in line:
            raise WellError(f"{script}: a MOS item that is not 'mos name type w l nf d g s b': {line}")
        name, kind, fingers, bulk = words
        devices[name] = Device(kind, int(fingers), bulk)
    if not devices:
        raise WellError(f"{script}: no MOS in the rows")
    return devices


# WELLS OF THE GDS

def measure(gds, devices):
    """Every n-well of the GDS's top cell, merged, with the net of the PMOS devices inside it."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise WellError(f"{gds}: no such GDS")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    nwell = layout.find_layer(*NWELL)
    active = layout.find_layer(*ACTIVE)
    if nwell is None:
        raise WellError(f"{gds}: no NWell layer {NWELL[0]}/{NWELL[1]}")
    if active is None:
        raise WellError(f"{gds}: no Activ layer {ACTIVE[0]}/{ACTIVE[1]}")

    # the diffusion of each PMOS that the script names, placed in the top cell
    pmos = {}
    for instance in top.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is None or name not in devices or not devices[name].kind.endswith("pmos"):
            continue
        diffusion = db.Region(layout.begin_shapes(instance.cell, active))
        pmos[name] = diffusion.transformed(instance.cplx_trans)
    missing = sorted(name for name, device in devices.items()
                     if device.kind.endswith("pmos") and name not in pmos)
    if missing:
        raise WellError(f"{gds}: no instance named {', '.join(missing)} in {top.name}")

    wells = []
    for polygon in db.Region(top.begin_shapes_rec(nwell)).merged().each():
        region = db.Region(polygon)
        inside = sorted(name for name, diffusion in pmos.items() if not region.interacting(diffusion).is_empty())
        box = polygon.bbox()
        where = f"n-well at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) um"
        if not inside:
            raise WellError(f"{gds}: {where} holds no PMOS of the layout script, so its net is unknown")
        nets = sorted({devices[name].bulk for name in inside})
        if len(nets) > 1:
            raise WellError(f"{gds}: {where} holds bulks of {', '.join(nets)}")
        wells.append(Well(nets[0], polygon.area() * dbu * dbu, polygon.perimeter() * dbu,
                          box.left * dbu, box.bottom * dbu, inside))
    if not wells:
        raise WellError(f"{gds}: no n-well")
    return sorted(wells, key=lambda well: (well.net, well.y_um, well.x_um))


def signal_wells(wells, supply=SUPPLY):
    return [well for well in wells if well.net != supply]


def table(wells):
    lines = ["| net | n-well at (um) | area (um2) | perimeter (um) | devices |", "|---|---|---|---|---|"]
    for well in wells:
        lines.append(f"| {well.net} | {well.x_um:.2f}, {well.y_um:.2f} | {well.area_um2:.2f} | "
                     f"{well.perimeter_um:.2f} | {' '.join(well.devices)} |")
    for net in sorted({well.net for well in wells}):
        group = [well for well in wells if well.net == net]
        lines.append(f"| {net}, {len(group)} wells | | {sum(w.area_um2 for w in group):.2f} | "
                     f"{sum(w.perimeter_um for w in group):.2f} | |")
    return "\n".join(lines)


# NETLIST WITH THE JUNCTIONS

def kit_junction(pdk_root):
    """The kit's ddnwpsub subcircuit, which signoff wants defined in the cell's own netlist."""
    path = Path(pdk_root) / DIODES
    if not path.is_file():
        raise WellError(f"{path}: no such diode library")
    found = re.search(r"^\.subckt ddnwpsub .*?^\.ends ddnwpsub *$", path.read_text(), re.S | re.M | re.I)
    if found is None:
        raise WellError(f"{path}: no .subckt ddnwpsub")
    return found.group(0)


def pmos_bulks(netlist):
    """Number of PMOS fingers on each bulk net of an extracted netlist."""
    count = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].endswith("pmos"):
            count[words[4]] = count.get(words[4], 0) + 1
    return count


def extracted_net(net, devices, bulks):
    """The extracted name of a net of the layout script: itself, or prefixed by its stage's instance."""
    candidates = [name for name in bulks if name == net or re.fullmatch(r"x[a-z0-9]+_" + re.escape(net), name)]
    if len(candidates) != 1:
        raise WellError(f"net {net}: {len(candidates)} PMOS bulk nets of the extraction match it "
                        f"({', '.join(candidates) or 'none'})")
    fingers = sum(device.fingers for device in devices.values()
                  if device.bulk == net and device.kind.endswith("pmos"))
    if bulks[candidates[0]] != fingers:
        raise WellError(f"net {net}: {bulks[candidates[0]]} PMOS fingers on {candidates[0]} in the extraction, "
                        f"{fingers} in the layout script")
    return candidates[0]


def with_junctions(netlist, wells, devices, junction, cell=CELL, substrate=SUBSTRATE):
    bulks = pmos_bulks(netlist)
    names = {net: extracted_net(net, devices, bulks) for net in sorted({well.net for well in wells})}
    lines = []
    numbers = {}
    for well in wells:
        numbers[well.net] = numbers.get(well.net, 0) + 1
        lines.append(f"xwell_{well.net}_{numbers[well.net]} {names[well.net]} {substrate} ddnwpsub "
                     f"ab={well.area_um2:.4f}p pb={well.perimeter_um:.4f}u")

    text = netlist.rstrip("\n").splitlines()
    start = [i for i, line in enumerate(text) if line.lower().split()[:2] == [".subckt", cell]]
    end = [i for i, line in enumerate(text) if line.lower().split()[:2] == [".ends", cell]]
    if len(start) != 1 or len(end) != 1:
        raise WellError(f"the extracted netlist has no single .subckt {cell} ... .ends {cell}")
    out = text[:start[0]] + ["", "* the kit's n-well to substrate junction", junction, ""]
    out += text[start[0]:end[0]]
    out += ["* N-WELLS ON SIGNAL NODES", *lines]
    out += text[end[0]:]
    return "\n".join(out) + "\n"


# CONFIGURATION THAT SIMULATES THE NETLIST

def config_for(text, netlist, cell=CELL):
    """The configuration with the cell's schematic replaced by the netlist and its layout taken away."""
    lines = text.splitlines()
    block = None
    for i, line in enumerate(lines):
        if line.strip() == "[[cell]]":
            following = lines[i + 1:]
            stop = next((k for k, rest in enumerate(following) if rest.startswith("[")), len(following))
            if any(re.fullmatch(rf'name\s*=\s*"{cell}"\s*', rest.strip()) for rest in following[:stop]):
                block = (i + 1, i + 1 + stop)
    if block is None:
        raise WellError(f"no [[cell]] named {cell}")

    kept = [line for line in lines[block[0]:block[1]] if not re.match(r"\s*(schematic|layout|extracted)\s*=", line)]
    body = kept[:1] + [f'schematic = "{netlist}"', 'layout = ""'] + kept[1:]
    result = "\n".join(lines[:block[0]] + body + lines[block[1]:]) + "\n"

    # a schematic key that spans several lines would leave its tail behind, which fails here
    try:
        parsed = tomllib.loads(result)
    except tomllib.TOMLDecodeError as error:
        raise WellError(f"the configuration for {netlist} does not read: {error}")
    cells = [entry for entry in parsed.get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1 or cells[0].get("schematic") != netlist or cells[0].get("layout") != "":
        raise WellError(f"the configuration for {netlist} does not name it as {cell}'s schematic")
    return result


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description="n-wells on signal nodes and their junctions")
    commands = parser.add_subparsers(dest="command", required=True)
    measure_command = commands.add_parser("measure")
    measure_command.add_argument("gds")
    measure_command.add_argument("--script", default=SCRIPT)
    netlist_command = commands.add_parser("netlist")
    netlist_command.add_argument("gds")
    netlist_command.add_argument("extracted")
    netlist_command.add_argument("out")
    netlist_command.add_argument("--script", default=SCRIPT)
    config_command = commands.add_parser("config")
    config_command.add_argument("config")
    config_command.add_argument("netlist")
    config_command.add_argument("out")
    args = parser.parse_args(argv)

    try:
        if args.command == "config":
            Path(args.out).write_text(config_for(Path(args.config).read_text(), args.netlist))
            return 0
        devices = device_bulks(args.script)
        wells = signal_wells(measure(args.gds, devices))
        print(table(wells))
        if args.command == "netlist":
            if not Path(args.extracted).is_file():
                raise WellError(f"{args.extracted}: no such netlist")
            if not wells:
                raise WellError(f"{args.gds}: no n-well on a signal node, so there is nothing to add")
            pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
            text = with_junctions(Path(args.extracted).read_text(), wells, devices, kit_junction(pdk_root))
            Path(args.out).write_text(text)
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
