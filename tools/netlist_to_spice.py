#!/usr/bin/env python3

import argparse
import os
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "SUM", "COUT", "COUT_N", "Z"}

IDENTIFIER = r"(?:[A-Za-z_][\w$]*|\\\S+)"
RANGE = re.compile(r"\[(\d+):(\d+)\]")
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[(\d+)\])?$")


class NetlistError(Exception):
    pass


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    if not orders:
        raise NetlistError(f"{path}: no .subckt found")
    return orders


def spice_name(name, index=None):
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"[^\w]", "_", name)
    if index is not None:
        name = f"{name}{index}"
    if not name[0].isalpha():
        name = "n" + name
    return name.lower()


def instance_name(name):
    return re.sub(r"[^\w]", "_", name.lstrip("\\")).lower()


def bits(width):
    if width is None:
        return [None]
    first, last = sorted(int(value) for value in width)
    return list(range(first, last + 1))


def read_netlist(path):
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    module, ports, vectors, instances, ended = None, [], {}, [], False
    for statement in text.split(";"):
        flat = " ".join(statement.split())
        if not flat:
            continue

        # Module header and end
        if flat == "endmodule":
            if module is None or ended:
                raise NetlistError("endmodule without its module")
            ended = True
            continue
        if ended:
            raise NetlistError(f"'{flat}' after endmodule")
        match = re.fullmatch(rf"module ({IDENTIFIER})\s*\((.*)\)", flat)
        if match:
            if module is not None:
                raise NetlistError("more than one module in the netlist")
            module = match[1]
            ports = [word.strip() for word in match[2].split(",") if word.strip()]
            continue

        # Declarations
        match = re.fullmatch(rf"(input|output|inout|wire)\s*(\[\d+:\d+\])?\s*({IDENTIFIER})", flat)
        if match:
            if match[1] == "inout":
                raise NetlistError(f"inout port '{match[3]}' is not supported")
            width = RANGE.fullmatch(match[2]).groups() if match[2] else None
            known = vectors.get(match[3], width)
            if known != width:
                raise NetlistError(f"'{match[3]}' declared with two widths")
            vectors[match[3]] = width
            continue

        # Cell instances
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", flat)
        if match and match[1] not in ("assign", "module"):
            pins = {}
            for connection in [part.strip() for part in match[3].split(",")]:
                pin = re.fullmatch(r"\.(\w+)\s*\(\s*(.*?)\s*\)", connection)
                if not pin:
                    raise NetlistError(f"instance {match[2]}: cannot read the connection '{connection}'")
                if pin[1] in pins:
                    raise NetlistError(f"instance {match[2]}: pin {pin[1]} connected twice")
                pins[pin[1]] = pin[2]
            instances.append((match[1], match[2], pins))
            continue

        raise NetlistError(f"cannot read the statement '{flat}'")

    if module is None or not ended:
        raise NetlistError("no complete module in the netlist")
    for port in ports:
        if port not in vectors:
            raise NetlistError(f"port '{port}' has no direction")
    return module, ports, vectors, instances


def convert(netlist, kit_spice):
    module, ports, vectors, instances = read_netlist(netlist)
    orders = kit_pin_orders(kit_spice)

    # Net names
    names = {}
    for net, width in vectors.items():
        for index in bits(width):
            names[(net, index)] = spice_name(net, index)
    taken = {}
    for key, name in names.items():
        if name in taken or name in ("vdd", "vss"):
            raise NetlistError(f"nets {taken.get(name, name)} and {key} both become '{name}'")
        taken[name] = key

    def resolve(instance, pin, value):
        match = NET.fullmatch(value)
        if not match:
            raise NetlistError(f"instance {instance}: pin {pin} is tied to '{value}', which is not a single net")
        net, index = match[1], None if match[2] is None else int(match[2])
        if (net, index) not in names:
            if vectors.get(net) is not None and index is None:
                raise NetlistError(f"instance {instance}: pin {pin} takes the whole vector '{net}'")
            raise NetlistError(f"instance {instance}: pin {pin} is on the undeclared net '{value}'")
        return names[(net, index)]

    # Instances
    lines, used = [], []
    for cell, instance, pins in instances:
        if cell not in orders:
            raise NetlistError(f"instance {instance}: '{cell}' is not a cell of the kit")
        unknown = set(pins) - set(orders[cell])
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                if pin in pins:
                    raise NetlistError(f"instance {instance}: supply pin {pin} is connected in the netlist")
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin, ""):
                nodes.append(resolve(instance, pin, pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(spice_name(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"instance {instance}: input {pin} of {cell} is not connected")
        lines.append(f"x{instance_name(instance)} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)

    # Ports, each vector from bit 0 up
    port_nodes = ["vdd", "vss"]
    for port in ports:
        port_nodes += [names[(port, index)] for index in bits(vectors[port])]

    text = [f".subckt {module} {' '.join(port_nodes)}"] + lines + [f".ends {module}"]
    return "\n".join(text) + "\n", sorted(used)


def main():
    parser = argparse.ArgumentParser(
        description="Write a gate-level Verilog netlist from Yosys as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--cells", required=True, help="file for the list of kit cells used")
    parser.add_argument("--kit-spice", default=os.path.expandvars(
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    arguments = parser.parse_args()

    try:
        text, used = convert(arguments.netlist, arguments.kit_spice)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    with open(arguments.spice, "w") as handle:
        handle.write(text)
    with open(arguments.cells, "w") as handle:
        handle.write("\n".join(used) + "\n")
    print("\n".join(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
