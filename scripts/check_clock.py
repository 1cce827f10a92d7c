#!/usr/bin/env python3
"""Clock-tree check of a gated block"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist_to_spice as nts  # noqa: E402

# Sequential cells are told apart by the kit's pin names
ACTIVE_LOW = ("RESET_B", "SET_B")
ACTIVE_HIGH = ("RESET", "SET")


class Design:
    def __init__(self, source, ports, cells):
        self.source = source
        self.ports = ports      # lower-case port names
        self.cells = cells      # (name, kind, {pin: lower-case net}, {pin: direction})


def cell_class(directions):
    """icg, ff, latch or comb, with the clock or enable pin."""
    if directions.get("GCLK") == "output":
        return "icg", "CLK"
    for pin in ("CLK", "CLK_N"):
        if directions.get(pin) == "input":
            return "ff", pin
    for pin in ("GATE", "GATE_N", "SLEEP_B"):
        if directions.get(pin) == "input":
            return "latch", pin
    return "comb", None


def from_json(path, top):
    netlist = nts.read_json(path, top)
    cells = [(c.name, c.kind, {p: n.lower() for p, n in c.pins.items()}, c.directions) for c in netlist.cells]
    return Design(path, [name.lower() for name, _ in netlist.ports], cells), {c.kind: c.directions for c in netlist.cells}


def from_spice(path, top, cell_ports, directions):
    with open(path) as f:
        text = f.read().replace("\n+", " ")
    ports, cells, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == top.lower():
            inside = True
            ports = [w.lower() for w in words[2:]]
        elif inside and key == ".ends":
            inside = False
        elif inside:
            kind, nodes = words[-1], words[1:-1]
            if key[0] != "x" or kind not in cell_ports or kind not in directions:
                raise nts.NetlistError(f"{path}:{number}: not a card of a kit cell in the netlist: {line}")
            pins = cell_ports[kind]
            if len(pins) != len(nodes):
                raise nts.NetlistError(f"{path}:{number}: {len(nodes)} nodes for the {len(pins)} ports of {kind}")
            conns = {}
            for pin, node in zip(pins, nodes):
                if pin in nts.SUPPLY_MAP:
                    if node.upper() != nts.SUPPLY_MAP[pin]:
                        raise nts.NetlistError(f"{path}:{number}: {words[0]} ties {pin} to {node}")
                else:
                    conns[pin] = node.lower()
            cells.append((words[0], kind, conns, directions[kind]))
    if ports is None:
        raise nts.NetlistError(f"{path}: no .subckt {top}")
    return Design(path, ports, cells)


def check(design, clk, icg_kind, reset, registered):
    errors, info = [], []
    classes = {name: cell_class(dirs) for name, _, _, dirs in design.cells}

    # One clock gate
    icgs = [cell for cell in design.cells if classes[cell[0]][0] == "icg"]
    if len(icgs) != 1:
        return [f"{len(icgs)} clock gates ({', '.join(c[0] for c in icgs) or 'none'}); exactly one is wanted"], info
    icg, kind, icg_pins, _ = icgs[0]
    if kind != icg_kind:
        errors.append(f"the clock gate {icg} is {kind}, not {icg_kind}")
    if clk.lower() not in design.ports:
        errors.append(f"no port {clk}")

    # The clock port loads the gate's CLK pin alone
    on_clk = [(name, pin) for name, _, pins, _ in design.cells for pin, net in pins.items() if net == clk.lower()]
    for name, pin in on_clk:
        if (name, pin) != (icg, "CLK"):
            errors.append(f"net {clk} also reaches {name}.{pin}")
    if (icg, "CLK") not in on_clk:
        errors.append(f"net {clk} does not reach {icg}.CLK")
    gclk = icg_pins.get("GCLK")
    if gclk is None:
        return errors + [f"{icg}.GCLK is open"], info
    if gclk in design.ports:
        errors.append(f"the gated clock {gclk} is a port")

    # Every flop on a rising GCLK, no latch
    flops = []
    for name, kind, pins, dirs in design.cells:
        cls, clock = classes[name]
        if cls == "latch":
            errors.append(f"{name} ({kind}) is a latch; only flops on {gclk} are allowed")
        elif cls == "ff":
            if clock != "CLK":
                errors.append(f"{name} ({kind}) is clocked on the falling edge of {clock}")
            elif pins.get(clock) != gclk:
                errors.append(f"flop {name} ({kind}) is clocked by {pins.get(clock)}, not {icg}.GCLK")
            flops.append((name, kind, pins, dirs, clock))

    # The gated clock loads flop clock pins alone
    flop_clocks = {(name, clock) for name, _, _, _, clock in flops}
    for name, kind, pins, _ in design.cells:
        for pin, net in pins.items():
            if net == gclk and (name, pin) != (icg, "GCLK") and (name, pin) not in flop_clocks:
                errors.append(f"gated clock {gclk} reaches {name}.{pin} ({kind}), which is not a flop clock")
    info.append(f"{clk} -> {icg}.CLK only; {len(flops)} flops on {icg}.GCLK ({gclk})")

    # Asynchronous clear or preset on every flop
    if reset:
        for name, kind, pins, dirs, _ in flops:
            high = [pin for pin in ACTIVE_HIGH if pin in dirs]
            low = [pin for pin in ACTIVE_LOW if pin in dirs]
            if high or not low:
                errors.append(f"flop {name} ({kind}) has no active-low asynchronous clear or preset")
            elif not any(pins.get(pin) == reset.lower() for pin in low):
                errors.append(f"flop {name} ({kind}): {'/'.join(low)} not on {reset}")
        info.append(f"every flop clears or presets on {reset}")

    # Outputs straight from flops
    if registered:
        for port in registered:
            if port.lower() not in design.ports:
                errors.append(f"no port {port}")
                continue
            drivers = [(name, kind) for name, kind, pins, dirs in design.cells
                       for pin, net in pins.items() if net == port.lower() and dirs.get(pin) == "output"]
            if len(drivers) != 1:
                errors.append(f"port {port} has {len(drivers)} drivers")
            elif classes[drivers[0][0]][0] != "ff":
                errors.append(f"port {port} is driven by {drivers[0][0]} ({drivers[0][1]}), not a flop")
        info.append(f"straight from flops: {', '.join(registered)}")
    return errors, info


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist (write_json)")
    parser.add_argument("--top", required=True)
    parser.add_argument("--spice", help="the SPICE subcircuit written from it, checked as well")
    parser.add_argument("--clk", default="CLK", help="clock port")
    parser.add_argument("--icg", default="sky130_fd_sc_hd__dlclkp_1", help="the one clock gate cell")
    parser.add_argument("--reset", help="asynchronous reset of every flop")
    parser.add_argument("--registered", default="", help="output ports that must come from flops")
    parser.add_argument("--cells", default=nts.default_cell_spice())
    args = parser.parse_args(argv)
    registered = args.registered.split()
    failed = False
    try:
        design, directions = from_json(args.json, args.top)
        designs = [design]
        if args.spice:
            designs.append(from_spice(args.spice, args.top, nts.read_cell_ports(args.cells), directions))
    except (nts.NetlistError, OSError) as error:
        print(f"check_clock: error: {error}", file=sys.stderr)
        return 1
    for design in designs:
        errors, info = check(design, args.clk, args.icg, args.reset, registered)
        failed = failed or bool(errors)
        for line in errors:
            print(f"check_clock: {design.source}: FAIL: {line}")
        for line in info if not errors else []:
            print(f"check_clock: {design.source}: ok: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
