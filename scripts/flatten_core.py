#!/usr/bin/env python3
"""Flatten a cell of the xschem netlists into one SPICE subcircuit with numeric sizes."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from edevo.netlist import logical_lines  # noqa: E402
from edevo.wave import MeasureError  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"int": int, "abs": abs, "min": min, "max": max, "sqrt": math.sqrt}

# Device parameters that other parameters of the same line refer to, so they are
# evaluated first, in the scope of the enclosing cell.
PRIMARY = ("l", "w", "nf", "mult", "m", "mf")


class NetlistError(Exception):
    pass


def tokens(line):
    """Split on blanks, keeping quoted and braced values whole."""
    result, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'" and depth == 0:
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth -= 1
        if char.isspace() and not quote and depth == 0:
            if current:
                result.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise NetlistError(f"unbalanced quote or brace: {line}")
    if current:
        result.append(current)
    return result


def split_parameters(words):
    positional, parameters = [], []
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters.append((key.lower(), value))
        elif parameters:
            raise NetlistError(f"positional word after parameters: {' '.join(words)}")
        else:
            positional.append(word)
    return positional, parameters


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(text, scope):
    value = number(text)
    if value is not None:
        return value
    expression = text
    if expression[0] in "{'" and expression[-1] in "}'":
        expression = expression[1:-1]
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                        lambda m: repr(float(m.group(1)) * SUFFIXES[m.group(2).lower()]), expression)
    expression = re.sub(r"[A-Za-z_]\w*", lambda m: m.group(0).lower(), expression)
    try:
        return float(eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **scope}))
    except Exception as error:
        raise NetlistError(f"cannot evaluate {text!r}: {error}") from None


def read_cells(folder):
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            words = tokens(line)
            head = words[0].lower()
            if head == ".subckt":
                positional, parameters = split_parameters(words[2:])
                current = {"ports": positional, "defaults": parameters, "body": [], "file": path}
                cells[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif head.startswith("."):
                continue
            elif current is None:
                raise NetlistError(f"{path}: device outside a subcircuit: {line}")
            else:
                current["body"].append(words)
    return cells


def format_value(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.6g}"


def flatten(cells, cell_name, nets, scope, path, out):
    cell = cells[cell_name]
    for words in cell["body"]:
        positional, parameters = split_parameters(words[1:])
        name = words[0]
        model = positional[-1]
        pins = [nets.get(pin, pin if not path else f"{path}_{pin}") for pin in positional[:-1]]
        if model.lower() in cells:
            child = cells[model.lower()]
            if len(pins) != len(child["ports"]):
                raise NetlistError(f"{name}: {len(pins)} pins for {model} of {len(child['ports'])}")
            child_scope = {key: evaluate(value, scope) for key, value in child["defaults"]}
            child_scope.update({key: evaluate(value, scope) for key, value in parameters})
            child_nets = dict(zip(child["ports"], pins))
            child_path = f"{path}_{name}" if path else name
            flatten(cells, model.lower(), child_nets, child_scope, child_path, out)
            continue
        own = {}
        for key, value in parameters:
            if key in PRIMARY:
                own[key] = evaluate(value, scope)
        for key, value in parameters:
            if key not in PRIMARY:
                own[key] = evaluate(value, {**scope, **own})
        device = f"{name[0]}{path.lstrip('xX')}_{name[1:]}" if path else name
        fields = [device, *pins, model] + [f"{key}={format_value(own[key])}" for key, _ in parameters]
        out.append(" ".join(fields))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--netlists", type=Path, default=Path("build/xschem"))
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()

    try:
        cells = read_cells(args.netlists)
        if args.cell not in cells:
            raise NetlistError(f"no .subckt {args.cell} in {args.netlists}")
        top = cells[args.cell]
        scope = {key: evaluate(value, {}) for key, value in top["defaults"]}
        body = []
        flatten(cells, args.cell, {port: port for port in top["ports"]}, scope, "", body)
    except (NetlistError, MeasureError) as error:
        sys.exit(f"flatten_core: {error}")

    lines = [f"* {args.cell}, flattened by scripts/flatten_core.py from {args.netlists}; generated, do not edit",
             f".subckt {args.cell} {' '.join(top['ports'])}", *body, ".ends", ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
