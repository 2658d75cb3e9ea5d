#!/usr/bin/env python3
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def kit_pin_orders(cell_spice):
    orders = {}
    with open(cell_spice) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def node_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: json2spice.py NETLIST.json TOP CELLS.spice PORT_ORDER OUT.spice")
    netlist_file, top, cell_spice, port_order, out_file = sys.argv[1:]

    with open(netlist_file) as handle:
        module = json.load(handle)["modules"][top]
    orders = kit_pin_orders(cell_spice)
    ports = port_order.split()

    # NET NAMES
    # Ports name their nets first, then public wires, then the rest by number.
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                sys.exit(f"ports {names[bit]} and {label} share one net")
            names[bit] = label
    for wire, info in sorted(module["netnames"].items(), key=lambda item: item[0]):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(wire if len(bits) == 1 else f"{wire}[{index}]")
    taken = set(names.values())
    if len(taken) != len(names):
        sys.exit("two nets map to one node name")

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} left in the netlist, run hilomap")
        if bit not in names:
            label = f"n{bit}"
            if label in taken:
                sys.exit(f"node name {label} taken")
            names[bit] = label
        return names[bit]

    # PORT CHECK
    declared = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        declared += [port] if len(bits) == 1 else [f"{port}_{i}" for i in range(len(bits))]
    if sorted(declared) != sorted(p for p in ports if p not in SUPPLIES):
        sys.exit("port order does not match the module's ports")

    # INSTANCES
    lines = [f".subckt {top} " + " ".join(ports)]
    count = 0
    for name, cell in sorted(module["cells"].items(), key=lambda item: item[0]):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {name} of type {kind} is not a kit cell")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"pin {pin} of {name} is not one bit")
                nodes.append(net(bits[0]))
            else:
                sys.exit(f"pin {pin} of {name} ({kind}) is unconnected")
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            sys.exit(f"{name} connects pins {sorted(extra)} that {kind} lacks")
        lines.append(f"X{node_name(name)} " + " ".join(nodes) + f" {kind}")
        count += 1
    lines.append(f".ends {top}")

    with open(out_file, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{out_file}: {count} cells")


if __name__ == "__main__":
    main()
