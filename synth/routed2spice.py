#!/usr/bin/env python3
import json
import re
import sys

from json2spice import SUPPLIES, kit_pin_orders, node_name

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def spef_capacitances(spef_file):
    """Total capacitance of each net in farads, by the net's unescaped name."""
    names = {}
    totals = {}
    scale = None
    in_map = False
    with open(spef_file) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                in_map = False
                continue
            if fields[0] == "*C_UNIT":
                scale = float(fields[1]) * UNITS[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                in_map = True
            elif in_map and re.fullmatch(r"\*\d+", fields[0]):
                names[fields[0]] = fields[1].replace("\\", "")
            elif fields[0] == "*D_NET":
                in_map = False
                if scale is None:
                    sys.exit(f"{spef_file}: *D_NET before *C_UNIT")
                name = names.get(fields[1], fields[1].replace("\\", ""))
                if name in totals:
                    sys.exit(f"{spef_file}: net {name} appears twice")
                totals[name] = float(fields[2]) * scale
            else:
                in_map = in_map and fields[0].startswith("*") and fields[0][1:].isdigit()
    if not totals:
        sys.exit(f"{spef_file}: no *D_NET entries")
    return totals


def bit_names(module):
    """Each net bit's name as the netlist writes it (tap[0] for a bus bit or an escaped name)."""
    names = {}
    for wire, info in list(module["ports"].items()) + list(module["netnames"].items()):
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            position = offset + (len(bits) - 1 - index if info.get("upto") else index)
            names.setdefault(bit, wire if len(bits) == 1 else f"{wire}[{position}]")
    return names


def main():
    if len(sys.argv) != 7:
        sys.exit("usage: routed2spice.py NETLIST.json NETLIST.spef TOP CELLS.spice PORT_ORDER OUT.spice")
    netlist_file, spef_file, top, cell_spice, port_order, out_file = sys.argv[1:]

    with open(netlist_file) as handle:
        modules = json.load(handle)["modules"]
    module = modules[top]
    orders = kit_pin_orders(cell_spice)
    ports = port_order.split()
    capacitances = spef_capacitances(spef_file)

    # NODE NAMES
    # Ports keep their names (select_0), every other net its own name made SPICE-safe.
    nodes = {}
    declared = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}_{index}"
            declared.append(label)
            if bit in nodes:
                sys.exit(f"ports {nodes[bit]} and {label} share one net")
            nodes[bit] = label
    if sorted(declared) != sorted(p for p in ports if p not in SUPPLIES):
        sys.exit("port order does not match the module's ports")
    raw = bit_names(module)
    for bit, name in sorted(raw.items()):
        if bit not in nodes:
            nodes[bit] = node_name(name)
    if len(set(nodes.values())) != len(nodes) or set(nodes.values()) & set(SUPPLIES):
        sys.exit("two nets map to one node name")

    # INSTANCES
    lines = [f".subckt {top} " + " ".join(ports)]
    instances = set()
    pins = {}
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {name} of type {kind} has no subckt in {cell_spice}")
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            sys.exit(f"{name} connects pins {sorted(extra)} that {kind} lacks")
        terminals = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                terminals.append(pin)
                continue
            bits = cell["connections"].get(pin)
            direction = modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")
            if bits is None and direction == "output":
                # the tree builder's dummy loads leave their outputs open
                terminals.append(f"{node_name(name)}_{pin}_open")
                continue
            if bits is None:
                sys.exit(f"pin {pin} of {name} ({kind}) is unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"pin {pin} of {name} is not one net")
            terminals.append(nodes[bits[0]])
            pins[bits[0]] = pins.get(bits[0], 0) + 1
        label = "X" + node_name(name)
        if label in instances:
            sys.exit(f"two instances map to {label}")
        instances.add(label)
        lines.append(f"{label} " + " ".join(terminals) + f" {kind}")

    # WIRE CAPACITANCE
    # One capacitor to VSS for each net, its total capacitance in the SPEF.
    by_name = {name: bit for bit, name in raw.items()}
    unknown = sorted(set(capacitances) - set(by_name))
    if unknown:
        sys.exit(f"SPEF nets not in the netlist: {', '.join(unknown[:5])}")
    for bit, count in pins.items():
        is_port = nodes[bit] in declared
        if count + is_port >= 2 and raw.get(bit) not in capacitances:
            sys.exit(f"net {raw.get(bit, bit)} has no parasitics in the SPEF")
    for name, capacitance in sorted(capacitances.items()):
        node = nodes[by_name[name]]
        lines.append(f"Cwire_{node} {node} VSS {capacitance:.6e}")
    lines.append(f".ends {top}")

    with open(out_file, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{out_file}: {len(instances)} cells, {len(capacitances)} wire capacitors")


if __name__ == "__main__":
    main()
