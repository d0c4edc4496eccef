#!/usr/bin/env python3
"""Write the SPICE netlist of the routed misquad_ctrl from the flow's CDL, checked against the kit cells."""

import argparse
import os
import re
import sys

BUS_BIT = re.compile(r"^(.*)\[(\d+)\]$")


class NetlistError(Exception):
    pass


def read_lines(path, what):
    """Lines of a SPICE or CDL file with continuations joined and comments dropped, with line numbers."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_subckts(path, what):
    """Every .subckt of a file: its port list and its element lines, by name."""
    subckts = {}
    current = None
    for number, line in read_lines(path, what):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if current in subckts and subckts[current][0] != ports:
                raise NetlistError(f"{path}: {current} is defined twice with different ports")
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append((number, words))
    if current is not None:
        raise NetlistError(f"{path}: {current} has no .ends")
    if not subckts:
        raise NetlistError(f"{path} holds no .subckt")
    return subckts


def spice_name(name):
    """A plain node or instance name: escapes dropped, a bus bit qsel[0] becomes qsel0."""
    name = name.replace("\\", "")
    match = BUS_BIT.match(name)
    if match:
        name = match.group(1) + match.group(2)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name or name == "_" * len(name):
        raise NetlistError(f"no usable SPICE name in {name!r}")
    return name


class Names:
    """Renames CDL names one to one, since ngspice folds case."""

    def __init__(self, what):
        self.what = what
        self.by_original = {}
        self.originals = {}

    def get(self, original):
        if original not in self.by_original:
            name = spice_name(original)
            other = self.originals.get(name.lower())
            if other is not None:
                raise NetlistError(f"{self.what} {original} and {other} would both be named {name}")
            self.originals[name.lower()] = original
            self.by_original[original] = name
        return self.by_original[original]


def convert(cdl_path, masters_path, cells_path, ports, top=None):
    design = read_subckts(cdl_path, "routed netlist")
    masters = read_subckts(masters_path, "flow cell netlist")
    cells = read_subckts(cells_path, "kit cell netlist")

    if top is None:
        if len(design) != 1:
            raise NetlistError(f"{cdl_path} holds {len(design)} subcircuits; give --top")
        top = next(iter(design))
    if top not in design:
        raise NetlistError(f"{cdl_path} has no subcircuit {top}")
    cdl_ports, elements = design[top]

    # ports, in the order that the instance of the top level expects
    nodes = Names("net")
    renamed_ports = [nodes.get(port) for port in cdl_ports]
    if sorted(renamed_ports) != sorted(ports) or len(set(ports)) != len(ports):
        missing = sorted(set(ports) - set(renamed_ports))
        extra = sorted(set(renamed_ports) - set(ports))
        raise NetlistError(f"{top} in {cdl_path} has ports {' '.join(renamed_ports)}; "
                           f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}")

    # instances, each pin list the flow's and the kit's at once
    instances = Names("instance")
    uses = {}
    lines = []
    counts = {}
    for number, words in elements:
        if words[0][0].upper() != "X":
            raise NetlistError(f"{cdl_path}:{number}: {words[0]} is not a cell instance")
        if len(words) < 3 or any("=" in word for word in words[1:]):
            raise NetlistError(f"{cdl_path}:{number}: cannot read instance {words[0]}")
        label, connections, cell = words[0], words[1:-1], words[-1]
        if cell not in masters:
            raise NetlistError(f"{cdl_path}:{number}: {cell} is not in {masters_path}")
        if cell not in cells:
            raise NetlistError(f"{cdl_path}:{number}: {cell} has no subcircuit in {cells_path}")
        flow_pins, kit_pins = masters[cell][0], cells[cell][0]
        if flow_pins != kit_pins:
            raise NetlistError(f"{cell} has pins {' '.join(flow_pins)} in {masters_path} "
                               f"but {' '.join(kit_pins)} in {cells_path}")
        if len(connections) != len(kit_pins):
            raise NetlistError(f"{cdl_path}:{number}: {label} connects {len(connections)} nets "
                               f"to the {len(kit_pins)} pins of {cell}")
        renamed = [nodes.get(net) for net in connections]
        for net in renamed:
            uses[net] = uses.get(net, 0) + 1
        lines.append(f"{instances.get(label)} {' '.join(renamed)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    # every port reaches a cell, and every inner net at least two pins
    for port in ports:
        if port not in uses:
            raise NetlistError(f"port {port} of {top} reaches no cell")
    for net, count in uses.items():
        if count < 2 and net not in ports:
            raise NetlistError(f"net {net} of {top} reaches only one pin")

    header = [
        f"* {top}: routed kit-cell netlist generated by scripts/ctrl_cdl.py, do not edit",
        f"* from {cdl_path}",
        f"* pins checked against {cells_path}",
        "* cells: " + ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts)),
        "",
        f".subckt {top} {' '.join(ports)}",
    ]
    return "\n".join(header + lines + [f".ends {top}"]) + "\n", sorted(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed CDL netlist (the flow's 6_final.cdl)")
    parser.add_argument("--masters", required=True, help="the flow platform's CDL of the cells")
    parser.add_argument("--cells", required=True, help="the kit's SPICE netlist of the cells")
    parser.add_argument("--ports", required=True, help="port order of the written subcircuit, bus bits as qsel0")
    parser.add_argument("--top", help="subcircuit to convert (default: the only one)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        text, used = convert(args.netlist, args.masters, args.cells, args.ports.split(), args.top)
    except NetlistError as error:
        print(f"ctrl_cdl: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"ctrl_cdl: {args.output} uses {' '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
