#!/usr/bin/env python3
# ==============================================================================
# gates_to_spice.py      Yosys JSON netlist to a stdcell SPICE subcircuit
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

POWER = {"VDD": "vdd", "VSS": "vss"}


def cell_ports(spice_text):
    """{cell name: [port names]} from the .subckt lines of the kit's stdcell netlist."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", spice_text):
        ports[match[1]] = match[2].split()
    return ports


def port_nets(module, order):
    """{bit: net name} for the ports, with buses written as name + index (dp9)."""
    names = {}
    for name in order:
        bits = module["ports"][name]["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise ValueError(f"port {name} bit {index} is the constant {bit}; map constants to tie cells")
            names.setdefault(bit, name if len(bits) == 1 else f"{name}{index}")
    return names


def spice_ports(module, order):
    """Port names of the subcircuit, buses MSB first, power last."""
    found = []
    for name in order:
        width = len(module["ports"][name]["bits"])
        found += [name] if width == 1 else [f"{name}{index}" for index in reversed(range(width))]
    return found + list(POWER.values())


def convert(netlist, top, spice_text, name):
    module = netlist["modules"][top]
    library = cell_ports(spice_text)
    order = list(module["ports"])
    nets = port_nets(module, order)
    lines = [f".subckt {name} {' '.join(spice_ports(module, order))}"]
    transistors = 0

    # Cells
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            raise ValueError(f"cell type {kind} is not in the stdcell SPICE netlist")
        nodes = []
        for port in library[kind]:
            if port in POWER:
                nodes.append(POWER[port])
                continue
            bits = cell["connections"].get(port)
            if bits is None:
                raise ValueError(f"{kind} instance {index} leaves port {port} unconnected")
            bit = bits[0]
            if isinstance(bit, str):
                raise ValueError(f"{kind} instance {index} has the constant {bit} on {port}")
            nodes.append(nets.setdefault(bit, f"n{bit}"))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    # Ports sharing a net
    for port in order:
        bits = module["ports"][port]["bits"]
        for position, bit in enumerate(bits):
            own = port if len(bits) == 1 else f"{port}{position}"
            if nets[bit] != own:
                lines.append(f"xalias_{own} {own} {nets[bit]} vdd vss sg13g2_buf_1")

    lines.append(f".ends {name}")
    return lines


def count_transistors(lines, spice_text):
    per_cell = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", spice_text):
        per_cell[match[1]] = len(re.findall(r"(?im)^x\S*\s.*\bsg13_(lv|hv)_[np]mos\b", match[2]))
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    return len(cells), sum(per_cell[cell] for cell in cells)


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of stdcells.")
    parser.add_argument("json")
    parser.add_argument("stdcell_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--name", default="sar_ctrl_gates")
    arguments = parser.parse_args()

    netlist = json.loads(Path(arguments.json).read_text())
    spice_text = Path(arguments.stdcell_spice).read_text()
    try:
        lines = convert(netlist, arguments.top, spice_text, arguments.name)
    except (KeyError, ValueError) as error:
        sys.exit(f"gates_to_spice: {error}")
    cells, transistors = count_transistors(lines, spice_text)

    banner = "* " + "=" * 78
    header = [banner, f"* {Path(arguments.output).name:<22} {arguments.top} on sg13g2 stdcells, generated", banner,
              f"* {cells} cells, {transistors} transistors", ""]
    Path(arguments.output).write_text("\n".join(header + lines) + "\n")
    print(f"cells = {cells}")
    print(f"transistors = {transistors}")


if __name__ == "__main__":
    main()
