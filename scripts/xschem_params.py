#!/usr/bin/env python3
"""Put a cell's symbol parameters on the .subckt line of its xschem netlist."""

import argparse
import re
import sys
from pathlib import Path


def template(symbol_text):
    """Return the symbol's template parameters, name excluded, in file order."""
    match = re.search(r'^template="([^"]*)"', symbol_text, re.MULTILINE)
    if not match:
        return []
    pairs = re.findall(r"(\S+?)=(\S+)", match.group(1))
    return [(key, value) for key, value in pairs if key != "name"]


# xschem writes the template parameters on the .subckt line of a cell below the top,
# never on the top cell's own line, so a cell netlisted alone would lose its defaults.
def add_parameters(netlist_text, cell, parameters):
    lines = netlist_text.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(header) != 1:
        raise ValueError(f"expected one .subckt {cell} line, found {len(header)}")
    line = lines[header[0]]
    for key, value in parameters:
        if re.search(rf"\s{re.escape(key)}=", line, re.I):
            raise ValueError(f".subckt {cell} already sets {key}")
        line += f" {key}={value}"
    lines[header[0]] = line
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("symbol", type=Path)
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args()

    cell = args.symbol.stem
    try:
        text = add_parameters(args.netlist.read_text(), cell, template(args.symbol.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"{args.netlist}: {error}")
    args.netlist.write_text(text)


if __name__ == "__main__":
    main()
