#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def subcircuit_ports(spice_text):
    """Port order of every .subckt in a cell library's SPICE file."""
    ports = {}
    joined = re.sub(r"\n\+", " ", spice_text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def port_names(name, bits):
    """Node names of a port, most significant bit first; a bus of width n becomes name{n-1} ... name0."""
    if len(bits) == 1:
        return [(bits[0], name)]
    return [(bit, f"{name}{index}") for index, bit in reversed(list(enumerate(bits)))]


def convert(design, library_ports, top):
    module = design["modules"].get(top)
    if module is None:
        raise ValueError(f"module {top} is not in the netlist")

    # Name the nets after the ports where there is one
    names = {"0": "vss", "1": "vdd"}
    order = []
    for port, entry in module["ports"].items():
        for bit, node in port_names(port, entry["bits"]):
            if isinstance(bit, str) or bit in names:
                raise ValueError(f"port {port} shares its net with a constant or another port; give it a buffer")
            names[bit] = node
            order.append(node)

    def node(bit):
        return names[bit] if bit in names else f"n{bit}"

    # Write one instance per cell, ports in the library's order
    lines = [f".subckt {top} {' '.join(order)} vdd vss"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library_ports:
            raise ValueError(f"cell {cell_name} is a {kind}, which the cell library does not define")
        connections = cell["connections"]
        nodes = []
        for pin in library_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            else:
                nodes.append(f"nc{index}_{pin.lower()}")
        if unknown := set(connections) - set(library_ports[kind]):
            raise ValueError(f"{cell_name} connects pins {sorted(unknown)} that {kind} does not have")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="the cell library's SPICE file")
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args()

    design = json.loads(Path(arguments.netlist).read_text())
    library_ports = subcircuit_ports(Path(arguments.library).read_text())
    if not library_ports:
        sys.exit(f"{arguments.library} defines no subcircuit")
    text = convert(design, library_ports, arguments.top)
    header = f"* {arguments.top} on sky130_fd_sc_hd, written by scripts/gates_to_spice.py from {Path(arguments.netlist).name}\n"
    sys.stdout.write(header + text)
    print(f"gates_to_spice: {text.count(chr(10)) - 2} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
