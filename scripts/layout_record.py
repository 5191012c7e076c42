#!/usr/bin/env python3
# ==============================================================================
# layout_record.py       matched-device centroids and mirrored-net capacitance
# ==============================================================================
# The devices are found in the drawn shapes (gate = GatPoly over Activ, one
# device a finger) and their nets are named by matching that netlist against
# the extracted one, so a centroid belongs to the device that the wiring
# makes, not to a label.

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

TOP = "comparator"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

DEVICE_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
FRAME = (1000, 0)

# ------------------------------------------------------------------------------
# Matched devices
# ------------------------------------------------------------------------------
# A device is named by its kind, its gate net and the set of its source and
# drain nets. A common-centroid pair shares one centroid, and a mirrored pair
# has centroids that are mirror images about x = 0.
#   group            kind      first                                   second
MATCHED = [
    ("input pair",    "common", ("M1",  "nmos", "inp",  {"n1", "tail"}),   ("M2",  "nmos", "inn",  {"p1", "tail"})),
    ("cross pair",    "common", ("M21", "nmos", "intp", {"intn", "n1"}),   ("M22", "nmos", "intn", {"intp", "p1"})),
    ("precharge int", "mirror", ("M4",  "pmos", "clki", {"intp", "vdd"}),  ("M5",  "pmos", "clki", {"intn", "vdd"})),
    ("precharge n1",  "mirror", ("M7",  "pmos", "clki", {"p1", "vdd"}),    ("M6",  "pmos", "clki", {"n1", "vdd"})),
    ("latch PMOS",    "mirror", ("M10", "pmos", "outp", {"outn", "tail2"}), ("M9", "pmos", "outn", {"outp", "tail2"})),
    ("latch NMOS",    "mirror", ("M12", "nmos", "outp", {"outn", "vss"}),  ("M11", "nmos", "outn", {"outp", "vss"})),
    ("latch inputs",  "mirror", ("M14", "nmos", "intp", {"outn", "vss"}),  ("M13", "nmos", "intn", {"outp", "vss"})),
    ("fixed loads",   "mirror", ("CF1", "nmos", "intp", {"vss"}),          ("CF2", "nmos", "intn", {"vss"})),
] + [
    (f"trim bit {bit}", "mirror", (f"CP{bit}", "nmos", "intp", {f"xtrim_bit{bit}_n"}),
     (f"CN{bit}", "nmos", "intn", {f"xtrim_bit{bit}"}))
    for bit in range(6)
]

MIRRORED_NETS = [("inp", "inn"), ("intp", "intn"), ("n1", "p1"), ("outp", "outn"), ("set_n", "rst_n")] + [
    (f"xtrim_bit{bit}", f"xtrim_bit{bit}_n") for bit in range(6)
]


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------------------

def drawn_netlist(path):
    """Devices and nets extracted from the GDS, flattened, with gate positions."""
    if not path.is_file():
        raise RecordError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(TOP):
        raise RecordError(f"{path} has no cell {TOP}")
    top = layout.cell(TOP)
    top.shapes(layout.layer(*FRAME)).insert(top.bbox())

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in DEVICE_LAYERS.items()}
    metals = [l2n.make_layer(layout.layer(*pair), f"metal{number}") for number, pair in enumerate(METALS, 1)]
    vias = [l2n.make_layer(layout.layer(*pair), f"via{number}") for number, pair in enumerate(VIAS, 1)]
    texts = [l2n.make_text_layer(layout.layer(number, 25), f"text{number}") for number, _ in METALS]
    frame = l2n.make_layer(layout.layer(*FRAME), "frame")

    # derived regions as the kit's deck draws them
    activ, poly, well = layer["Activ"], layer["GatPoly"], layer["NWell"]
    gate = activ & poly
    diffusion = activ - poly
    p_diffusion = diffusion & layer["pSD"]
    n_diffusion = diffusion - layer["pSD"]
    regions = {
        "ngate": gate - layer["pSD"],
        "pgate": gate & layer["pSD"],
        "nsd": n_diffusion - well,
        "psd": p_diffusion & well,
        "ptap": p_diffusion - well,
        "ntap": n_diffusion & well,
        "substrate": frame - well,
    }
    for name, region in regions.items():
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                        {"SD": regions["nsd"], "G": regions["ngate"], "P": poly, "W": regions["substrate"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                        {"SD": regions["psd"], "G": regions["pgate"], "P": poly, "W": well})

    # connectivity
    for region in (poly, regions["nsd"], regions["psd"], regions["ptap"], regions["ntap"]):
        l2n.connect(region, layer["Cont"])
    l2n.connect(layer["Cont"], metals[0])
    for lower, cut, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.connect(regions["ptap"], regions["substrate"])
    l2n.connect(regions["ntap"], well)
    for region in (poly, layer["Cont"], *metals, *vias, regions["substrate"], well, *regions.values()):
        l2n.connect(region)

    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(TOP)
    if circuit is None or not list(circuit.each_device()):
        raise RecordError(f"{path}: no devices found in {TOP}")
    # The netlist lives as long as its extractor.
    return l2n


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text, where):
    match = VALUE.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise RecordError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def extracted_netlist(path):
    """MOS devices and total net capacitance (coupling counted on both nets)."""
    if not path.is_file():
        raise RecordError(f"no such file: {path}")
    lines = path.read_text(errors="replace").splitlines()
    netlist = db.Netlist()
    classes = {}
    circuit = None
    nets = {}
    capacitance = {}
    for number_, line in enumerate(lines, 1):
        where = f"{path}:{number_}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2 or fields[1] != TOP:
                raise RecordError(f"{where}: expected .subckt {TOP}")
            circuit = db.Circuit()
            circuit.name = TOP
            netlist.add(circuit)
            for name in fields[2:]:
                pin = circuit.create_pin(name)
                circuit.connect_pin(pin, net_of(circuit, nets, name))
            continue
        if head == ".ends":
            continue
        if circuit is None:
            raise RecordError(f"{where}: element outside .subckt {TOP}")
        if head.startswith("x"):
            if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
                raise RecordError(f"{where}: not a device of the kit: {line.strip()}")
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in params or "l" not in params:
                raise RecordError(f"{where}: device without w or l")
            kind = fields[5]
            if kind not in classes:
                device_class = db.DeviceClassMOS4Transistor()
                device_class.name = kind
                netlist.add(device_class)
                classes[kind] = device_class
            device = circuit.create_device(classes[kind], fields[0])
            for terminal, name in zip("DGSB", fields[1:5]):
                device.connect_terminal(terminal, net_of(circuit, nets, name))
            device.set_parameter("W", number(params["w"], where) * 1e6)
            device.set_parameter("L", number(params["l"], where) * 1e6)
        elif head.startswith("c"):
            if len(fields) < 4:
                raise RecordError(f"{where}: capacitor without a value")
            value = number(fields[3], where)
            for name in set(fields[1:3]):
                capacitance[name] = capacitance.get(name, 0.0) + value
        else:
            raise RecordError(f"{where}: unexpected element {fields[0]}")
    if circuit is None or not list(circuit.each_device()):
        raise RecordError(f"{path}: no devices in .subckt {TOP}")
    return netlist, capacitance


def net_of(circuit, nets, name):
    if name not in nets:
        nets[name] = circuit.create_net(name)
    return nets[name]


# ------------------------------------------------------------------------------
# Naming the drawn devices
# ------------------------------------------------------------------------------

def named_devices(extractor, extracted):
    """(kind, gate, {source, drain}, x, y, area) of every drawn device, with extracted net names."""
    drawn = extractor.netlist()
    comparer = db.NetlistComparer()
    cross = db.NetlistCrossReference()
    if not comparer.compare(drawn, extracted, cross):
        raise RecordError("the drawn devices do not match the extracted netlist")
    devices = []
    for device in drawn.circuit_by_name(TOP).each_device():
        names = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            other = cross.other_net_for(net) if net else None
            if other is None:
                raise RecordError(f"device {device.expanded_name()}: net of {terminal} not matched")
            names[terminal] = other.name
        kind = "pmos" if device.device_class().name.endswith("pmos") else "nmos"
        position = device.trans.disp
        area = device.parameter("W") * device.parameter("L")
        devices.append((kind, names["G"], {names["S"], names["D"]}, position.x, position.y, area))
    return devices


def centroid(devices, kind, gate, sides):
    chosen = [d for d in devices if d[0] == kind and d[1] == gate and d[2] == sides]
    if not chosen:
        raise RecordError(f"no {kind} with gate {gate} between {' and '.join(sorted(sides))}")
    total = sum(d[5] for d in chosen)
    return (sum(d[3] * d[5] for d in chosen) / total, sum(d[4] * d[5] for d in chosen) / total, len(chosen))


def centroid_rows(devices, matched=MATCHED):
    rows = []
    for group, arrangement, first, second in matched:
        x1, y1, count1 = centroid(devices, *first[1:])
        x2, y2, count2 = centroid(devices, *second[1:])
        if arrangement == "common":
            offset = math.hypot(x1 - x2, y1 - y2)
        else:
            offset = math.hypot(x1 + x2, y1 - y2)
        rows.append((group, arrangement, first[0], count1, x1, y1, second[0], count2, x2, y2, offset))
    return rows


def capacitance_rows(capacitance, pairs=MIRRORED_NETS):
    rows = []
    for first, second in pairs:
        for name in (first, second):
            if name not in capacitance:
                raise RecordError(f"net {name} carries no extracted capacitance")
        a, b = capacitance[first] * 1e15, capacitance[second] * 1e15
        rows.append((first, second, a, b, 100 * (a - b) / ((a + b) / 2)))
    return rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def centroid_table(rows):
    header = ["Group", "Arrangement", "First", "Centroid (um)", "Second", "Centroid (um)", "Offset (nm)"]
    body = []
    for group, arrangement, name1, count1, x1, y1, name2, count2, x2, y2, offset in rows:
        body.append([group, "common centroid" if arrangement == "common" else "mirrored",
                     f"{name1} ({count1})", f"{x1:.3f}, {y1:.3f}", f"{name2} ({count2})", f"{x2:.3f}, {y2:.3f}",
                     f"{offset * 1000:.0f}"])
    return list_table(header, body)


def capacitance_table(rows):
    header = ["Nets", "First (fF)", "Second (fF)", "Difference (%)"]
    body = [[f"{first}, {second}", f"{a:.2f}", f"{b:.2f}", f"{difference:+.1f}"]
            for first, second, a, b, difference in rows]
    return list_table(header, body)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def record(gds, spice, matched=MATCHED, pairs=MIRRORED_NETS):
    extractor = drawn_netlist(gds)
    extracted, capacitance = extracted_netlist(spice)
    devices = named_devices(extractor, extracted)
    return centroid_rows(devices, matched), capacitance_rows(capacitance, pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroids and mirrored-net capacitance of the drawn core")
    parser.add_argument("gds", type=Path)
    parser.add_argument("spice", type=Path)
    args = parser.parse_args(argv)
    try:
        centroids, capacitances = record(args.gds, args.spice)
    except RecordError as error:
        print(f"layout_record: {error}", file=sys.stderr)
        return 2
    print(centroid_table(centroids))
    print()
    print(capacitance_table(capacitances))
    return 0


if __name__ == "__main__":
    sys.exit(main())
