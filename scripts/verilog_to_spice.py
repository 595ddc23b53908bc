#!/usr/bin/env python3
"""Turn a flat Yosys gate netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def net_name(expression):
    expression = expression.strip()
    if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+", expression):
        raise NetlistError(f"constant {expression} on a cell pin; run hilomap before writing the netlist")
    if expression.startswith("{"):
        raise NetlistError(f"concatenation {expression} on a cell pin is not supported")
    expression = expression.lstrip("\\")
    match = re.fullmatch(r"([A-Za-z_$][\w$.]*)\s*\[(\d+)\]", expression)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if not re.fullmatch(r"[A-Za-z_$][\w$.]*", expression):
        raise NetlistError(f"cannot read net {expression!r}")
    return expression


def parse_module(text, top):
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    ports = [port.strip() for port in match.group(1).split(",") if port.strip()]
    body = match.group(2)

    for statement in body.split(";"):
        statement = statement.strip()
        if re.match(r"(input|output|inout)\s*\[", statement):
            raise NetlistError(f"bus port in {statement!r} is not supported")
        if statement.startswith("assign"):
            raise NetlistError(f"'{statement}' left in the netlist; insert buffer cells with insbuf")

    instances = []
    pattern = re.compile(r"(\S+)\s+(\S+)\s*\(\s*((?:\.\w+\s*\([^()]*\)\s*,?\s*)+)\)\s*;", flags=re.S)
    for cell, name, connections in pattern.findall(body):
        pins = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections)}
        instances.append((cell, name.lstrip("\\"), pins))
    return ports, instances


def instance_line(cell, name, pins, cell_pins):
    if cell not in cell_pins:
        raise NetlistError(f"cell {cell} (instance {name}) is not in the cell SPICE file")
    nodes = []
    for pin in cell_pins[cell]:
        if pin in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[pin])
        elif pin in pins:
            nodes.append(pins[pin])
        else:
            raise NetlistError(f"pin {pin} of {cell} (instance {name}) is not connected")
    unknown = set(pins) - set(cell_pins[cell])
    if unknown:
        raise NetlistError(f"{cell} (instance {name}) has no pin {', '.join(sorted(unknown))}")
    instance = re.sub(r"\W", "_", name).strip("_")
    return f"X{instance} {' '.join(nodes)} {cell}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cells", required=True, help="standard cell SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    try:
        cell_pins = read_cell_pins(arguments.cells)
        if not cell_pins:
            raise NetlistError(f"no subcircuits found in {arguments.cells}")
        with open(arguments.netlist) as handle:
            ports, instances = parse_module(handle.read(), arguments.top)
        if not instances:
            raise NetlistError(f"module {arguments.top} has no cell instances")
        lines = [instance_line(cell, name, pins, cell_pins) for cell, name, pins in instances]
    except (NetlistError, OSError) as error:
        sys.exit(f"verilog_to_spice: {error}")

    with open(arguments.output, "w") as handle:
        handle.write(f".subckt {arguments.top} {' '.join(ports)} vdd vss\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends\n")


if __name__ == "__main__":
    main()
