#!/usr/bin/env python3
"""Write the transistor-level SPICE netlist of misquad_ctrl from its Yosys JSON netlist."""

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_BITS = {"0": "VSS", "1": "VDD"}
SUPPLY_NETS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def default_cells_file():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_subckt_ports(path):
    """Port order of every .subckt in a SPICE file, by cell name."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell netlist {path}: {error.strerror}")

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        name = words[1]
        pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        if name in ports and ports[name] != pins:
            raise NetlistError(f"{path}: cell {name} is defined twice with different ports")
        ports[name] = pins
    if not ports:
        raise NetlistError(f"{path} holds no .subckt definition")
    return ports


def read_json_netlist(path):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} is not a Yosys JSON netlist (no modules)")
    return design


def is_blackbox(module):
    flag = module.get("attributes", {}).get("blackbox", "0")
    return str(flag).strip("0") != ""


def pick_top(design, path, top=None):
    modules = design["modules"]
    if top is not None:
        if top not in modules:
            raise NetlistError(f"{path} has no module {top}")
        return top, modules[top]
    marked = [name for name, module in modules.items()
              if str(module.get("attributes", {}).get("top", "0")).strip("0")]
    if len(marked) == 1:
        return marked[0], modules[marked[0]]
    candidates = [name for name, module in modules.items() if not is_blackbox(module)]
    if len(candidates) != 1:
        raise NetlistError(f"{path}: cannot tell the top module among {sorted(candidates)}; "
                           "give --top")
    return candidates[0], modules[candidates[0]]


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "net"


def expect(condition, message):
    if not condition:
        raise NetlistError(message)


class NetNames:
    """Case-insensitive allocation of SPICE node names to Yosys net bits."""

    def __init__(self):
        self.by_bit = {}
        self.taken = {name.lower() for name in SUPPLY_NETS}

    def claim(self, bit, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.taken:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        self.by_bit[bit] = name
        return name


def bit_names(name, entry):
    bits = entry.get("bits")
    expect(isinstance(bits, list) and bits, f"net {name} has no bits")
    if len(bits) == 1:
        return [(bits[0], name)]
    offset = int(entry.get("offset", 0))
    upto = bool(entry.get("upto", 0))
    count = len(bits)
    names = []
    for position, bit in enumerate(bits):
        index = offset + (count - 1 - position if upto else position)
        names.append((bit, f"{name}{index}"))
    return names


def build_subckt(design, json_path, cells, cells_path, top=None):
    top_name, module = pick_top(design, json_path, top)
    ports = module.get("ports")
    module_cells = module.get("cells")
    expect(isinstance(ports, dict) and ports, f"{json_path}: module {top_name} has no ports")
    expect(isinstance(module_cells, dict), f"{json_path}: module {top_name} has no cell list")

    # ports first, in declaration order
    nets = NetNames()
    port_list = []
    port_directions = {}
    for port_name, entry in ports.items():
        expect(isinstance(entry, dict), f"{json_path}: port {port_name} is garbled")
        for bit, name in bit_names(port_name, entry):
            name = spice_name(name)
            expect(not isinstance(bit, str),
                   f"port {name} of {top_name} is tied to the constant '{bit}'")
            expect(bit not in nets.by_bit,
                   f"ports {nets.by_bit.get(bit)} and {name} of {top_name} share one net; "
                   "drive each output through its own cell")
            expect(name.lower() not in nets.taken,
                   f"port name {name} of {top_name} clashes with another port or a supply")
            nets.claim(bit, name)
            port_list.append(name)
            port_directions[bit] = entry.get("direction", "inout")

    # readable names for the internal nets
    for net_name, entry in sorted(module.get("netnames", {}).items(),
                                  key=lambda item: (item[1].get("hide_name", 0), item[0])):
        if entry.get("hide_name", 0):
            continue
        for bit, name in bit_names(net_name, entry):
            if not isinstance(bit, str) and bit not in nets.by_bit:
                nets.claim(bit, spice_name(name))

    # pin connections against the kit subcircuits
    instances = []
    uses = {}
    instance_names = set()
    hidden_count = 0
    for cell_name, cell in module_cells.items():
        expect(isinstance(cell, dict) and "type" in cell,
               f"{json_path}: cell {cell_name} is garbled")
        cell_type = cell["type"]
        expect(cell_type in cells,
               f"cell {cell_name} is a {cell_type}, which has no subcircuit in {cells_path}")
        connections = cell.get("connections", {})
        kit_pins = cells[cell_type]
        for pin in connections:
            expect(pin in kit_pins,
                   f"cell {cell_name} ({cell_type}) connects pin {pin}, "
                   f"which its subcircuit in {cells_path} does not have")

        if cell.get("hide_name", 0):
            hidden_count += 1
            label = f"g{hidden_count}"
        else:
            label = spice_name(cell_name)
        while label.lower() in instance_names:
            label += "_"
        instance_names.add(label.lower())

        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            expect(bits, f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected")
            expect(len(bits) == 1,
                   f"pin {pin} of cell {cell_name} ({cell_type}) has {len(bits)} bits, not 1")
            bit = bits[0]
            if isinstance(bit, str):
                expect(bit in CONSTANT_BITS,
                       f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected "
                       f"(constant '{bit}')")
                nodes.append(CONSTANT_BITS[bit])
                continue
            if bit not in nets.by_bit:
                nets.claim(bit, f"n{bit}")
            direction = cell.get("port_directions", {}).get(pin, "unknown")
            uses.setdefault(bit, []).append((cell_name, cell_type, pin, direction))
            nodes.append(nets.by_bit[bit])
        instances.append((label, nodes, cell_type))

    # every net must reach something else
    for bit, pins in uses.items():
        if len(pins) > 1 or bit in port_directions:
            continue
        cell_name, cell_type, pin, direction = pins[0]
        expect(direction == "output",
               f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected "
               f"(net {nets.by_bit[bit]} goes nowhere else)")
    for bit, direction in port_directions.items():
        if direction == "output":
            drivers = [pin for pin in uses.get(bit, []) if pin[3] in ("output", "unknown")]
            expect(drivers, f"output {nets.by_bit[bit]} of {top_name} is not driven by any cell")

    return top_name, port_list + list(SUPPLY_NETS), instances


def render(top_name, ports, instances, json_path, cells_path, creator):
    lines = [
        f"* {top_name}: kit-cell netlist generated by scripts/ctrl_spice.py, do not edit",
        f"* from {json_path} ({creator})",
        f"* cells from {cells_path}",
        "",
        f".subckt {top_name} {' '.join(ports)}",
    ]
    for label, nodes, cell_type in instances:
        lines.append(f"X{label} {' '.join(nodes)} {cell_type}")
    lines.append(f".ends {top_name}")
    return "\n".join(lines) + "\n"


def convert(json_path, cells_path, top=None):
    design = read_json_netlist(json_path)
    cells = read_subckt_ports(cells_path)
    top_name, ports, instances = build_subckt(design, json_path, cells, cells_path, top)
    creator = str(design.get("creator", "unknown tool")).split("(")[0].strip()
    return render(top_name, ports, instances, json_path, cells_path, creator)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/ctrl/misquad_ctrl.json",
                        help="Yosys JSON netlist (default: %(default)s)")
    parser.add_argument("-o", "--output", default="build/ctrl/misquad_ctrl.spice",
                        help="SPICE file to write (default: %(default)s)")
    parser.add_argument("--cells", default=default_cells_file(),
                        help="kit cell SPICE library (default: %(default)s)")
    parser.add_argument("--top", help="top module (default: the one Yosys marked)")
    args = parser.parse_args(argv)

    try:
        text = convert(args.netlist, args.cells, args.top)
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
