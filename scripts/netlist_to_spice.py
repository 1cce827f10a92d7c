#!/usr/bin/env python3
"""Gate netlist to a SPICE subcircuit of sky130_fd_sc_hd cells"""

import argparse
import json
import os
import re
import sys

SUPPLY_MAP = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
RAILS = ("VPWR", "VGND")
KEPT_WITHOUT_LOGIC = re.compile(r"__diode_\d+$")


class NetlistError(Exception):
    pass


def default_cell_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_cell_ports(path):
    """Each kit subcircuit's ports, in the order of its .subckt line."""
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    ports = {}
    for line in text.splitlines():
        if line[:7].lower() == ".subckt":
            words = line.split()
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text.replace("[", "_").replace("]", "").lstrip("\\"))


class Cell:
    def __init__(self, name, kind, pins, directions):
        self.name = name
        self.kind = kind
        self.pins = pins              # pin -> net name, open pins left out
        self.directions = directions  # pin -> input | output | inout


class Netlist:
    def __init__(self, path, top):
        self.path = path
        self.top = top
        self.ports = []               # (name, direction) in the module's order
        self.cells = []
        self.dropped = []             # (cell, reason)


def physical_reason(kind):
    for word, reason in (("tap", "well tap"), ("fill", "filler"), ("decap", "decoupling capacitor")):
        if word in kind.split("__")[-1]:
            return reason
    return "no connected output"


def read_json(path, top):
    """The top module of a Yosys JSON netlist, with one name for each net."""
    with open(path) as f:
        modules = json.load(f).get("modules", {})
    if top not in modules:
        raise NetlistError(f"{path}: no module {top} (modules: {', '.join(sorted(modules)) or 'none'})")
    module = modules[top]
    netlist = Netlist(path, top)

    # Name each bit: a port first, then the shortest visible name
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is {len(port['bits'])} bits wide; split ports (splitnets -ports)")
        bit = port["bits"][0]
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to the constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} are one net; a subcircuit cannot short two ports")
        names[bit] = name
        netlist.ports.append((name, port["direction"]))
    candidates = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = name if len(net["bits"]) == 1 else f"{name}[{index + net.get('offset', 0)}]"
                candidates.setdefault(bit, []).append((net["hide_name"], len(label), label))
    for bit, labels in candidates.items():
        names[bit] = min(labels)[2]

    for name, cell in module["cells"].items():
        kind = cell["type"]
        directions = cell.get("port_directions")
        if directions is None:
            raise NetlistError(f"{name} ({kind}) has no pin directions; read the kit's cells as black boxes first")
        if "output" not in directions.values() and not KEPT_WITHOUT_LOGIC.search(kind):
            netlist.dropped.append((name, kind, physical_reason(kind)))
            continue
        pins = {}
        for pin, bits in cell["connections"].items():
            if not bits:
                continue
            if len(bits) != 1:
                raise NetlistError(f"{name} ({kind}): pin {pin} carries {len(bits)} bits")
            if isinstance(bits[0], str):
                raise NetlistError(f"{name} ({kind}): constant {bits[0]} on pin {pin}; map constants to "
                                   f"sky130_fd_sc_hd__conb_1 (hilomap) first")
            pins[pin] = names.get(bits[0], f"n{bits[0]}")
        netlist.cells.append(Cell(name, kind, pins, directions))
    return netlist


def check_nets(netlist):
    """One driver on every net that has a load, and on every output port."""
    drivers, loads = {}, {}
    for cell in netlist.cells:
        for pin, net in cell.pins.items():
            direction = cell.directions.get(pin)
            if direction == "output":
                drivers.setdefault(net, []).append(f"{cell.name}.{pin}")
            elif direction == "input":
                loads.setdefault(net, []).append(f"{cell.name}.{pin}")
            else:
                raise NetlistError(f"{cell.name} ({cell.kind}): pin {pin} is {direction}; not handled")
    inputs = {name for name, direction in netlist.ports if direction == "input"}
    for net, pins in drivers.items():
        if len(pins) > 1:
            raise NetlistError(f"net {net} has {len(pins)} drivers: {', '.join(pins)}")
        if net in inputs:
            raise NetlistError(f"input port {net} is driven by {pins[0]}")
    for net, pins in loads.items():
        if net not in drivers and net not in inputs:
            raise NetlistError(f"net {net} drives {', '.join(pins[:3])} but has no driver")
    for name, direction in netlist.ports:
        if direction == "output" and name not in drivers:
            raise NetlistError(f"output port {name} is not driven by any cell")
        if direction == "inout":
            raise NetlistError(f"inout port {name} is not handled")


def cards(netlist, cell_ports, port_order):
    """The subcircuit's port list and one X card per cell, pins in the kit's order."""
    by_lower = {name.lower(): name for name, _ in netlist.ports}
    unknown = [p for p in port_order if p.lower() not in by_lower]
    missing = sorted(set(by_lower) - {p.lower() for p in port_order})
    if unknown or missing:
        raise NetlistError(f"--ports does not match {netlist.top}: unknown {unknown}, left out {missing}")
    if set(by_lower) & {r.lower() for r in RAILS}:
        raise NetlistError(f"{netlist.top} has a signal port named like a rail")
    rename = {by_lower[p.lower()]: p for p in port_order}

    nodes = {}
    for rail in RAILS:
        nodes[rail.lower()] = rail

    def node(net):
        text = rename.get(net) or spice_name(net)
        if nodes.setdefault(text.lower(), net) != net:
            raise NetlistError(f"nets {nodes[text.lower()]} and {net} would both be node {text}")
        return text

    lines = []
    taken = set()
    for cell in netlist.cells:
        if cell.kind not in cell_ports:
            raise NetlistError(f"{cell.name}: {cell.kind} is not in the kit's SPICE library")
        kit_pins = cell_ports[cell.kind]
        extra = [pin for pin in cell.pins if pin not in kit_pins or pin in SUPPLY_MAP]
        if extra:
            raise NetlistError(f"{cell.name} ({cell.kind}) connects {', '.join(extra)}, which are not "
                               f"signal pins of the kit's subcircuit")
        words = ["X" + spice_name(cell.name)]
        if words[0].lower() in taken:
            raise NetlistError(f"two cells are both {words[0]}")
        taken.add(words[0].lower())
        for pin in kit_pins:
            if pin in SUPPLY_MAP:
                words.append(SUPPLY_MAP[pin])
            elif pin in cell.pins:
                words.append(node(cell.pins[pin]))
            elif cell.directions.get(pin) == "output":
                words.append(node(f"nc_{cell.name}_{pin}"))
            else:
                raise NetlistError(f"pin {pin} of {cell.name} ({cell.kind}) is not connected")
        words.append(cell.kind)
        lines.append(" ".join(words))
    return list(port_order) + list(RAILS), lines


def write_spice(netlist, ports, lines, out_path, cell_spice):
    counts = {}
    for cell in netlist.cells:
        counts[cell.kind] = counts.get(cell.kind, 0) + 1
    tmp = out_path + ".tmp"
    with open(tmp, "w") as f:
        f.write(f"* Generated by scripts/netlist_to_spice.py from {netlist.path}; do not edit.\n")
        f.write(f"* {len(lines)} cells of sky130_fd_sc_hd, pins in the order of {os.path.basename(cell_spice)};\n")
        f.write("* VPB is tied to VPWR and VNB to VGND. Include the kit's cell netlist and models first.\n")
        for kind in sorted(counts):
            f.write(f"*   {counts[kind]:3d}  {kind}\n")
        f.write(f".subckt {netlist.top} {' '.join(ports)}\n")
        for line in lines:
            f.write(line + "\n")
        f.write(f".ends {netlist.top}\n")
    os.replace(tmp, out_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", help="subcircuit port order, VPWR VGND appended (default: the module's, upper case)")
    parser.add_argument("--cells", default=default_cell_spice(), help="the kit's cell SPICE library")
    args = parser.parse_args(argv)
    try:
        netlist = read_json(args.json, args.top)
        cell_ports = read_cell_ports(args.cells)
        check_nets(netlist)
        order = args.ports.split() if args.ports else [name.upper() for name, _ in netlist.ports]
        ports, lines = cards(netlist, cell_ports, order)
        write_spice(netlist, ports, lines, args.output, args.cells)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Report what was left out
    dropped = {}
    for name, kind, reason in netlist.dropped:
        dropped.setdefault((kind, reason), []).append(name)
    for (kind, reason), names in sorted(dropped.items()):
        print(f"netlist_to_spice: dropped {len(names)} {kind}: {reason}, no logic function")
    print(f"netlist_to_spice: {args.output}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
