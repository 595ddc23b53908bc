import os
import re
from pathlib import Path
from typing import NamedTuple

from edevo.wave import MeasureError

MOS_PREFIXES = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")


class Device(NamedTuple):
    path: str  # flattened instance name, e.g. xdut.xcore.xpair1.xmp
    model: str
    drain: str
    gate: str
    source: str
    body: str


class Subcircuit(NamedTuple):
    ports: list
    lines: list


# READING

def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def _kit_file(path):
    # Model files of the kit define the devices themselves, which stay leaves here.
    kit = os.environ.get("PDK_ROOT")
    return "/libs.tech/" in str(path) or (kit and str(path).startswith(kit))


def _read(path, seen):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist file not found")
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        fields = line.split()
        if fields[0].lower() == ".include" and len(fields) > 1:
            target = Path(fields[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            if _kit_file(target) or target in seen:
                continue
            seen.add(target)
            lines += _read(target, seen)
        elif fields[0].lower() == ".control":
            lines.append(".control")
        else:
            lines.append(line)
    return lines


def parse(path):
    """Return (subcircuits by name, top-level element lines) of a deck and what it includes."""
    subcircuits, top = {}, []
    current = None
    in_control = False
    for line in _read(path, set()):
        fields = line.split()
        keyword = fields[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {fields[1]} inside {current}")
            current = fields[1].lower()
            ports = []
            for field in fields[2:]:
                if "=" in field or field.lower() == "params:":
                    break
                ports.append(field.lower())
            subcircuits[current] = Subcircuit(ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no open .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            subcircuits[current].lines.append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subcircuits, top


# FLATTENING

def _instance(line):
    # Quoted and braced parameter values may hold spaces, e.g. ad='int((nf+1)/2) * W/nf * 0.29'.
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"='[^']*'|=\{[^}]*\}|=\"[^\"]*\"", "=value", line)
    fields = [field for field in line.split() if field.lower() != "params:"]
    plain = [field for field in fields if "=" not in field]
    return fields[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower()


def mos_devices(path, under=""):
    """Every kit MOSFET of the deck, with flattened terminal node names, below instance path under."""
    subcircuits, top = parse(path)
    devices = []

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit nesting deeper than 20 levels at {prefix}")
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, nodes, model = _instance(line)
            path_name = f"{prefix}{name}"

            def node_name(node):
                if node in mapping:
                    return mapping[node]
                if node in ("0", "gnd"):
                    return "0"
                return f"{prefix}{node}"

            flat = [node_name(node) for node in nodes]
            if model.startswith(MOS_PREFIXES):
                if len(flat) != 4:
                    raise MeasureError(f"{path_name}: MOSFET with {len(flat)} terminals")
                devices.append(Device(path_name, model, *flat))
            elif model in subcircuits:
                child = subcircuits[model]
                if len(child.ports) != len(flat):
                    raise MeasureError(
                        f"{path_name}: {len(flat)} nodes for {model}, which has {len(child.ports)} ports")
                expand(child.lines, f"{path_name}.", dict(zip(child.ports, flat)), depth + 1)

    expand(top, "", {}, 0)
    return [device for device in devices if device.path.startswith(under)]


# STRESS

def peak_stress(devices, wave):
    """(largest |Vgs|, |Vgd| or |Vds| over the record, device path, terminal pair) of the devices.

    wave maps flattened node names to arrays, as read_wave gives them; node 0 is ground.
    """
    if not devices:
        raise MeasureError("no devices to take the stress of")
    length = len(wave["time"])

    def voltage(node):
        if node == "0":
            return None
        if node not in wave:
            raise MeasureError(f"node {node} is not in the waveform, so its device stress is unknown")
        return wave[node]

    worst = (-1.0, "", "")
    for device in devices:
        terminals = {"d": voltage(device.drain), "g": voltage(device.gate), "s": voltage(device.source)}
        for first, second in (("g", "s"), ("g", "d"), ("d", "s")):
            a, b = terminals[first], terminals[second]
            if a is None and b is None:
                continue
            if a is None:
                difference = b
            elif b is None:
                difference = a
            else:
                difference = a - b
            if len(difference) != length:
                raise MeasureError(f"node of {device.path} has {len(difference)} samples, not {length}")
            peak = float(abs(difference).max())
            if peak > worst[0]:
                worst = (peak, device.path, f"v{first}{second}")
    return worst
