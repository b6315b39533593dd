#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

POWER = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in the kit's cell netlist, continuation lines included."""
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if current and words[0] == "+":
                pins[current].extend(words[1:])
                continue
            current = None
            if words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise NetlistError(f"net name {name!r} cannot be written as a SPICE node")
    return name


def find_top(design, top):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the JSON netlist")
    return modules[top]


def name_nets(module, port_order):
    """One SPICE node per bit: port names first, then public wire names."""
    names = {}
    for port in port_order:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide, only single-bit ports are written")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are the same net, a buffer is missing")
        names[bit] = port

    public = sorted((name, net["bits"]) for name, net in module["netnames"].items() if not net.get("hide_name"))
    for name, bits in public:
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            label = name if len(bits) == 1 else f"{name}[{index}]"
            names[bit] = spice_name(label)

    taken = {}
    for bit, name in names.items():
        if name in taken:
            raise NetlistError(f"two nets would both be written as {name}")
        taken[name] = bit
    return names


def build_instances(module, kit_pins, names, supply, ground):
    """Instance lines in the kit's pin order, with checks on every pin."""
    public = set(names)
    private_count = 0
    used_names = set()
    drivers = {}
    loads = {}
    instances = []

    def node(bit, where):
        nonlocal private_count
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit!r}, no tie cell was mapped")
        if bit not in names:
            private_count += 1
            names[bit] = f"net{private_count}"
        return names[bit]

    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} of type {kind} has no subcircuit in the kit")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        order = kit_pins[kind]

        for pin in connections:
            if pin not in order:
                raise NetlistError(f"pin {pin} of {cell_name} ({kind}) is not in the kit's subcircuit")
            if pin in POWER:
                raise NetlistError(f"power pin {pin} of {cell_name} ({kind}) is connected in the netlist")
            if len(connections[pin]) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} ({kind}) is not a single bit")

        # Instance name
        outputs = [pin for pin in order if directions.get(pin) == "output" and pin in connections]
        if not cell.get("hide_name"):
            base = spice_name(cell_name)
        elif outputs and connections[outputs[0]][0] in public:
            base = names[connections[outputs[0]][0]]
        else:
            base = kind[len(CELL_PREFIX):]
        label = base
        suffix = 1
        while label.lower() in used_names:
            suffix += 1
            label = f"{base}_{suffix}"
        used_names.add(label.lower())

        # Pins in kit order
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(supply if POWER[pin] == "supply" else ground)
                continue
            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"pin {pin} of {cell_name} ({kind}) has no known direction")
            if pin not in connections:
                if direction == "input":
                    raise NetlistError(f"input {pin} of {cell_name} ({kind}) is unconnected")
                nodes.append(f"{label}_{pin.lower()}_open")
                continue
            bit = connections[pin][0]
            nodes.append(node(bit, f"pin {pin} of {cell_name} ({kind})"))
            table = drivers if direction == "output" else loads
            table.setdefault(bit, []).append(f"{label}.{pin}")
        instances.append(f"X{label} {' '.join(nodes)} {kind}")

    return instances, drivers, loads


def check_drive(module, port_order, names, drivers, loads):
    """Every used net has exactly one driver, every output port one."""
    inputs = {module["ports"][port]["bits"][0] for port in port_order
              if module["ports"][port]["direction"] == "input"}
    outputs = {module["ports"][port]["bits"][0] for port in port_order
               if module["ports"][port]["direction"] == "output"}
    for bit in set(loads) | outputs:
        count = len(drivers.get(bit, [])) + (bit in inputs)
        if count != 1:
            raise NetlistError(f"net {names[bit]} has {count} drivers")
    for bit, pins in drivers.items():
        if bit in inputs:
            raise NetlistError(f"input port {names[bit]} is driven by {', '.join(pins)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", nargs="+", required=True,
                        help="signal ports in subcircuit order, which must match the RTL")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--origin", required=True, help="text for the header line")
    args = parser.parse_args()

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        module = find_top(design, args.top)
        declared = list(module["ports"])
        if declared != args.ports:
            raise NetlistError(f"ports of {args.top} are {' '.join(declared)}, expected {' '.join(args.ports)}")
        if {args.supply, args.ground} & set(declared):
            raise NetlistError("a signal port has the name of a supply")

        kit_pins = read_kit_pins(args.kit)
        names = name_nets(module, args.ports)
        instances, drivers, loads = build_instances(module, kit_pins, names, args.supply, args.ground)
        check_drive(module, args.ports, names, drivers, loads)
        if not instances:
            raise NetlistError(f"{args.top} has no cells")
    except (NetlistError, OSError, KeyError, ValueError) as error:
        sys.exit(f"to_spice.py: error: {error}")

    lines = [
        f"* Generated by {args.origin} (rtl/to_spice.py), do not edit",
        f".subckt {args.top} {' '.join(args.ports)} {args.supply} {args.ground}",
        *instances,
        f".ends {args.top}",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
