"""Joins the fingers of each drawn MOS in a netlist that Magic extracted, for the benches.

Magic writes one sg13_hv_nmos or sg13_hv_pmos a finger, so the drawn core has about 420 transistors
where its schematic has about 90 instances with ng fingers. Fingers with the same model, gate, bulk,
length and finger width, whose drain and source are the same pair of nets (either way round), are one
instance here: w the sum of their widths, ng their count, and as, ad, ps, pd the sums of their
junctions on the nets that the instance names source and drain (the kit's model takes given areas as
they are), and pre_layout=0, since the extraction holds the wiring. Capacitors, resistors and every
net stay as extracted; inner nets are renamed for ngspice.

Usage: reduce.py EXTRACTED OUT NAME "PORT ..."
  EXTRACTED  the flat netlist from Magic's ext2spice, one .subckt
  OUT        the netlist written, one .subckt NAME with the ports in the order given
"""
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with an optional scale letter: 1.52p -> 1.52e-12."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def lines_of(text):
    """The netlist's lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    return joined


def parse(text):
    """(ports, devices, others): the .subckt's ports, its MOS as dicts, every other element line."""
    ports = None
    devices = []
    others = []
    ends = False
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head.startswith("*"):
            continue
        if head == ".subckt":
            if ports is not None:
                raise ValueError("more than one .subckt")
            ports = words[2:]
        elif head == ".ends":
            ends = True
        elif ports is None or ends:
            raise ValueError(f"line outside the .subckt: {line!r}")
        elif head.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            params = dict(word.split("=", 1) for word in words[6:])
            for key in ("w", "l", "as", "ad", "ps", "pd"):
                if key not in params:
                    raise ValueError(f"{words[0]} has no {key}")
            devices.append({
                "d": words[1], "g": words[2], "s": words[3], "b": words[4], "model": words[5],
                "w": value(params["w"]), "l": value(params["l"]),
                "as": value(params["as"]), "ad": value(params["ad"]),
                "ps": value(params["ps"]), "pd": value(params["pd"]),
            })
        else:
            others.append(line)
    if ports is None or not ends:
        raise ValueError("no complete .subckt")
    return ports, devices, others


def join_fingers(devices):
    """One instance for each set of parallel fingers, in the order of their first finger."""
    groups = {}
    for device in devices:
        key = (device["model"], device["g"], device["b"], round(device["l"] * 1e9),
               round(device["w"] * 1e9), frozenset((device["d"], device["s"])))
        groups.setdefault(key, []).append(device)
    joined = []
    for fingers in groups.values():
        first = fingers[0]
        area = {first["d"]: 0.0, first["s"]: 0.0}
        perimeter = {first["d"]: 0.0, first["s"]: 0.0}
        for finger in fingers:
            area[finger["d"]] += finger["ad"]
            perimeter[finger["d"]] += finger["pd"]
            area[finger["s"]] += finger["as"]
            perimeter[finger["s"]] += finger["ps"]
        if first["d"] == first["s"]:
            # a dummy with drain and source on one net: both junctions are that net's
            half_area = area[first["d"]] / 2
            half_perimeter = perimeter[first["d"]] / 2
            ad = as_ = half_area
            pd = ps = half_perimeter
        else:
            ad, as_ = area[first["d"]], area[first["s"]]
            pd, ps = perimeter[first["d"]], perimeter[first["s"]]
        joined.append(dict(first, w=first["w"] * len(fingers), ng=len(fingers),
                           ad=ad, as_=as_, pd=pd, ps=ps))
    return joined


def safe_names(ports, devices, others):
    """Magic names inner nets after labels and corners (xtail.D0, a_6932_29698#); ngspice reads such
    names badly, so each inner net becomes n_ followed by its name with other characters as _."""
    names = {}

    def safe(net):
        if net in ports or net == "0":
            return net
        if net not in names:
            candidate = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            while candidate in names.values():
                candidate += "_"
            names[net] = candidate
        return names[net]

    for device in devices:
        for terminal in "dgsb":
            device[terminal] = safe(device[terminal])
    renamed = []
    for line in others:
        words = line.split()
        kind = words[0][0].lower()
        count = {"c": 2, "r": 2, "x": None}.get(kind)
        if count is None:
            # a subcircuit instance: nets up to the first parameter, less the model name
            nets = [w for w in words[1:] if "=" not in w]
            count = len(nets) - 1
        if count < 1:
            raise ValueError(f"no nets in {line!r}")
        renamed.append(" ".join([words[0]] + [safe(w) for w in words[1:1 + count]] + words[1 + count:]))
    return devices, renamed


def write(name, ports, extracted_ports, devices, others):
    missing = sorted(set(ports) - set(extracted_ports))
    extra = sorted(set(extracted_ports) - set(ports))
    if missing or extra:
        raise ValueError(f"ports differ from the extracted ones: missing {missing}, extra {extra}")
    out = [f"* {name}: Magic's extraction with each drawn transistor's fingers joined (layout/reduce.py)",
           f".subckt {name} {' '.join(ports)}"]
    for index, device in enumerate(devices):
        out.append(
            f"xm{index} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} "
            f"w={device['w']:.6g} l={device['l']:.6g} ng={device['ng']} "
            f"ad={device['ad']:.6g} as={device['as_']:.6g} pd={device['pd']:.6g} ps={device['ps']:.6g} "
            # the kit's model adds estimates of overlap and fringe capacitance unless told that
            # the netlist is a layout's
            "pre_layout=0")
    out.extend(others)
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(extracted, output, name, ports):
    with open(extracted) as source:
        extracted_ports, devices, others = parse(source.read())
    if not devices:
        raise SystemExit(f"{extracted}: no transistor")
    joined, others = safe_names(extracted_ports, join_fingers(devices), others)
    with open(output, "w") as sink:
        sink.write(write(name, ports.split(), extracted_ports, joined, others))
    print(f"{output}: {len(devices)} fingers joined into {len(joined)} transistors, "
          f"{len(others)} other elements")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"{sys.argv[1]}: {error}")
