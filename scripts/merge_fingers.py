#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist back into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def format_value(value):
    return f"{value:.6g}"


def parse_device(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = OrderedDict(word.split("=", 1) for word in words if "=" in word)
    return positional[0], positional[1:-1], positional[-1], parameters


def merge(lines):
    """Return the netlist lines with each set of parallel MOSFET fingers as one device."""
    out = []
    groups = OrderedDict()
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, pins, model, parameters = parse_device(line)
        if not MOSFET.match(model):
            out.append(line)
            continue
        if len(pins) != 4:
            raise NetlistError(f"{name}: {len(pins)} pins on {model}")
        if "nf" in parameters or "m" in parameters:
            raise NetlistError(f"{name}: already merged or multiplied ({line.strip()})")
        drain, gate, source, body = pins
        key = (model, frozenset((drain, source)), gate, body, parameters.get("l"), parameters.get("w"))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": [], "at": len(out)}
            out.append(None)
        groups[key]["fingers"].append((drain, source, parameters))

    for key, group in groups.items():
        model, _, gate, body, _, _ = key
        drain, source = group["drain"], group["source"]
        first = group["fingers"][0][2]
        totals = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, finger_source, parameters in group["fingers"]:
            missing = [name for name in SUMMED if name not in parameters]
            if missing:
                raise NetlistError(f"{group['name']}: no {', '.join(missing)}")
            # Magic's drain and source are arbitrary, so areas follow the net they sit on.
            swapped = finger_drain != drain
            totals["w"] += number(parameters["w"])
            totals["ad"] += number(parameters["as" if swapped else "ad"])
            totals["as"] += number(parameters["ad" if swapped else "as"])
            totals["pd"] += number(parameters["ps" if swapped else "pd"])
            totals["ps"] += number(parameters["pd" if swapped else "ps"])
        fields = [group["name"], drain, gate, source, body, model]
        for name, value in first.items():
            fields.append(f"{name}={format_value(totals[name]) if name in totals else value}")
        fields.append(f"nf={len(group['fingers'])}")
        out[group["at"]] = " ".join(fields) + "\n"
    return out, sum(len(group["fingers"]) for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()

    try:
        text = args.netlist.read_text()
        raw = text.splitlines(keepends=True)
        lines = []
        for line in raw:
            if line.startswith("+") and lines:
                lines[-1] = lines[-1].rstrip("\n") + " " + line[1:].lstrip()
            else:
                lines.append(line)
        merged, fingers, devices = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")

    header = f"* {args.netlist.name} with parallel fingers merged by scripts/merge_fingers.py; generated, do not edit\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + "".join(merged))
    print(f"{args.output}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
