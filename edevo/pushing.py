import argparse
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from edevo import bands
from edevo.cli import figure, run
from edevo.measure import MIN_CYCLES, rising_crossings
from edevo.model import BANDS, CARRIERS, OFFSET_HZ, Setup, fm_dbc, gate, ngspice, op_values
from edevo.netlist import logical_lines, mos_devices
from edevo.wave import MeasureError, check_trace, finite_number, read_wave

CORE = "vco_core"
PROBE_NETLIST = "pushing_cells.spice"
NFET = "sky130_fd_pr__nfet_01v8"

# TRANSIENT
# Both runs of a pair are measured over the same window. The window starts late because a
# probe step also moves slow bias nodes (core 2's gate feed settles in about 27 ns), and the
# noise at the offset sees the settled pushing. Slower drift (varactor gates behind 1 Mohm)
# is common to both runs and cancels.
RUN_NS = 120.0
WINDOW_NS = (80.0, 120.0)
STEP_PS = 4
STEPS = {"tail": 20e-6, "gate": 10e-3}  # A, V
START_ELEMENTS = ("ikick", "inoise", "shold", "vhold")

SWEEP = "dec 10 1k 100meg"
SWEEP_SPAN_HZ = (1e4, 1e7)  # every sweep must hold these offsets
COPY_CURRENT_TOLERANCE = 1e-3


class Probe(NamedTuple):
    name: str  # tail, or gate_ and the gate node of a pair device
    core: int
    parameter: str  # the .param that sets its value in a deck
    device: str  # instance in the core, lower case
    fields: str  # the instance's parameters, as in the netlist


class Pushing(NamedTuple):
    gain: float  # Hz/A for the tail, Hz/V for a gate
    f_plus: float
    f_minus: float
    step: float
    seconds: float  # both runs, as ngspice reports them


# MEASUREMENT

def central_difference(f_plus, f_minus, step):
    """df/dn from runs at +step and -step, in Hz per unit of step."""
    step = finite_number(step, "probe step")
    if step <= 0:
        raise MeasureError(f"probe step {step:g} is not positive")
    high = finite_number(f_plus, "frequency at +step")
    low = finite_number(f_minus, "frequency at -step")
    return (high - low) / (2 * step)


def density_at(frequency, density, offset):
    """Density at offset, interpolated on log-log axes inside the sweep, never beyond it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    offset = finite_number(offset, "offset")
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be equal one-dimensional arrays of two "
                           "points or more")
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise MeasureError("noise sweep holds a value that is not finite")
    if (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise MeasureError("sweep frequencies must be positive and rising")
    if (density <= 0).any():
        raise MeasureError("noise density must be positive at every sweep point")

    # A grid point printed to a few digits must still count as inside.
    low, high = frequency[0] * (1 - 1e-9), frequency[-1] * (1 + 1e-9)
    if not low <= offset <= high:
        raise MeasureError(f"offset {offset:g} Hz is outside the sweep, {frequency[0]:g} to "
                           f"{frequency[-1]:g} Hz")
    value = np.interp(math.log(offset), np.log(frequency), np.log(density))
    return float(math.exp(value))


def _edge_frequency(t, v, kind):
    _, times = rising_crossings(t, v)
    cycles = len(times) - 1
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{max(cycles, 0)} whole cycles between {kind} edges in the window, "
                           f"at least {MIN_CYCLES} needed")
    return cycles / (times[-1] - times[0])


def frequency_by_edges(t, vp, vn, t_start, t_stop):
    """Mean of the frequencies of rising and of falling crossings of vp - vn in the window.

    A slow offset on the differential signal moves the two kinds of crossing in opposite
    directions, so they are counted apart and averaged.
    """
    t, vp, vn = check_trace(t, vp, vn)
    t_start = finite_number(t_start, "window start")
    t_stop = finite_number(t_stop, "window stop")
    if t_stop <= t_start:
        raise MeasureError(f"window stop {t_stop:.6e} s is not after start {t_start:.6e} s")
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 3:
        raise MeasureError(f"{int(inside.sum())} samples in the window, no frequency")
    t, v = t[inside], vp[inside] - vn[inside]
    return 0.5 * (_edge_frequency(t, v, "rising") + _edge_frequency(t, -v, "falling"))


def fm_term(gain, density, offset):
    """FM phase noise K^2 S / (2 df^2) of one slow source, in dBc/Hz."""
    gain = finite_number(gain, "pushing")
    density = finite_number(density, "noise density")
    offset = finite_number(offset, "offset")
    if density <= 0 or offset <= 0:
        raise MeasureError(f"density {density:g} and offset {offset:g} must be positive")
    if gain == 0:
        raise MeasureError("pushing is exactly zero, so the two runs did not differ")
    return fm_dbc(gain, density, offset)


# PROBE NETLIST

def _instance(line):
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field] or [""]
    return fields[0].lower(), [node.lower() for node in nodes[:-1]], nodes[-1].lower()


def probe_netlist(netlist, path):
    """Copy netlist to path with the probes of both cores in the core subcircuit.

    Every probe is in the copy once and is set by a .param of the deck, so the runs of a pair
    share their matrix and their seeded noise. Returns the probes by core.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: netlist file not found")
    lines = netlist.read_text(errors="replace").splitlines()
    heads = [i for i, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", CORE]]
    if len(heads) != 1:
        raise MeasureError(f"{netlist}: {len(heads)} definitions of {CORE}, one needed")
    head = heads[0]
    ends = next((i for i in range(head + 1, len(lines))
                 if lines[i].strip().lower().startswith(".ends")), None)
    if ends is None:
        raise MeasureError(f"{netlist}: {CORE} has no .ends")
    ports = [port.lower() for port in lines[head].split()[2:]]
    if "vss" not in ports:
        raise MeasureError(f"{netlist}: {CORE} has no vss port")
    body = logical_lines("\n".join(lines[head + 1:ends]))

    # PAIR AND TAIL DEVICES
    probes, rewired, added = {}, {}, []
    for core in (1, 2):
        source = f"s{core}"
        found = []
        for index, line in enumerate(body):
            name, nodes, model = _instance(line)
            if not name.startswith("x") or model != NFET or len(nodes) != 4:
                continue
            if source in (nodes[0], nodes[2]):
                found.append((index, name, nodes, line))
        def far_end(nodes):
            return nodes[2] if nodes[0] == source else nodes[0]

        tails = [item for item in found if far_end(item[2]) == f"xtail{core}_s"]
        pairs = [item for item in found if not far_end(item[2]).startswith("xtail")
                 and item[2][1] not in (item[2][0], item[2][2])]
        if len(tails) != 1 or len(pairs) != 2:
            raise MeasureError(f"{netlist}: core {core} has {len(tails)} tail and {len(pairs)} "
                               "pair devices on its tail node, 1 and 2 expected")

        index, name, nodes, line = tails[0]
        meter = f"{source}_meter"
        fields = line.split()
        fields[1 + nodes.index(source)] = meter
        rewired[index] = " ".join(fields)
        parameter = f"push_tail{core}"
        added += [f"itail_probe{core} {source} vss dc {{{parameter}}}",
                  f"vtail_meter{core} {source} {meter} dc 0",
                  f"htail_current{core} tail{core}_current vss vtail_meter{core} 1"]
        probes.setdefault(core, {})["tail"] = Probe("tail", core, parameter, name,
                                                    _parameters(line))

        for index, name, nodes, line in pairs:
            node = nodes[1]
            fields = line.split()
            fields[2] = f"probe_{node}"
            rewired[index] = " ".join(fields)
            parameter = f"push_gate_{node}"
            added.append(f"vgate_probe_{node} probe_{node} {node} dc {{{parameter}}}")
            probes[core][f"gate_{node}"] = Probe(f"gate_{node}", core, parameter, name,
                                                 _parameters(line))

    core_lines = [rewired.get(index, line) for index, line in enumerate(body)]
    text = "\n".join(lines[:head + 1] + core_lines + ["* PUSHING PROBES"] + added
                     + lines[ends:]) + "\n"

    # Decks of another call may be reading the copy, so an unchanged file is left alone.
    path = Path(path)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return probes


def _parameters(line):
    return " ".join(field for field in line.split() if "=" in field)


def probe_setup(setup):
    """(Setup on the probe copy of the netlist in the run folder, probes by core)."""
    path = Path(setup.folder) / PROBE_NETLIST
    probes = probe_netlist(setup.netlist, path)
    return Setup(setup.folder, setup.header, path, setup.root), probes


def probe_values(probes, name=None, value=0.0):
    """The .param line that sets every probe to zero and the named one to value."""
    every = {probe.parameter: 0.0 for core in probes.values() for probe in core.values()}
    if name is not None:
        if name not in every:
            raise MeasureError(f"no probe parameter {name}")
        every[name] = value
    return ".param " + " ".join(f"{key}={number:.9g}" for key, number in sorted(every.items()))


def _core_probes(probes, band):
    core = band + 1
    if core not in probes:
        raise MeasureError(f"no probes in core {core}")
    return probes[core]


# DECKS

def start_lines(root):
    """The tune bench's kick, seeded tank noise and vtune hold, as that bench writes them."""
    path = Path(root) / "benches" / "tune.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: tune bench not found")
    lines = [line for line in logical_lines(path.read_text())
             if line.split()[0].lower().startswith(START_ELEMENTS)
             or line.lower().startswith(".model hold_switch")]
    kinds = {prefix: sum(line.lower().startswith(prefix) for line in lines)
             for prefix in START_ELEMENTS + (".model",)}
    if kinds["ikick"] != 2 or kinds["inoise"] != 2 or min(kinds.values()) < 1:
        raise MeasureError(f"{path}: the kick, tank noise and vtune hold were not all found")
    return lines


def transient_deck(setup, probes, band, vtune, tag, parameter, value, run_ns=RUN_NS,
                   store_ns=WINDOW_NS[0]):
    return "\n".join([
        setup.circuit(band, f"pushing, {tag}"), probe_values(probes, parameter, value),
        *start_lines(setup.root), ".save v(outp) v(outn)", "", ".control", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=12", f"alter vvt dc = {vtune:.5f}",
        f"tran {STEP_PS}p {run_ns:g}n {store_ns:g}n {STEP_PS}p",
        f"wrdata {tag}.txt v(outp) v(outn)", "rusage totalcputime", ".endc", ".end", ""])


def run_decks(folder, decks, workers=2):
    """Run (name, text) decks in folder, each by its own single-threaded ngspice, in parallel.

    Returns each deck's output by name. Every deck runs to its end before a failure is raised.
    """
    if workers < 1:
        raise MeasureError(f"{workers} workers, at least one needed")
    names = [name for name, _ in decks]
    if len(set(names)) != len(names):
        raise MeasureError("two decks share a name, so one would overwrite the other")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(ngspice, Path(folder), name, text) for name, text in decks}
    failed = [(name, job.exception()) for name, job in jobs.items() if job.exception()]
    if failed:
        raise MeasureError("; ".join(str(error) for _, error in failed))
    return {name: job.result() for name, job in jobs.items()}


def run_seconds(output):
    # ngspice reports its own elapsed time, which is its CPU time on a core of its own.
    found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", output)
    if not found:
        raise MeasureError("no run time in the ngspice output (rusage totalcputime)")
    return finite_number(found[-1], "run time")


# PUSHING

def _step_of(source, steps):
    kind = "tail" if source == "tail" else "gate"
    if kind not in steps:
        raise MeasureError(f"no {kind} step given")
    step = finite_number(steps[kind], f"{kind} step")
    if step <= 0:
        raise MeasureError(f"{kind} step {step:g} is not positive")
    return step


def _tag(band, source, sign, step):
    return f"push_{band}_{source}_{sign}{step:.3g}".replace("+", "").replace("-", "m")


def read_frequency(folder, tag, band, vtune, window_ns=WINDOW_NS):
    path = Path(folder) / f"{tag}.txt"
    wave = read_wave(path, min_samples=16)
    columns = {name: wave.get(name, wave.get(f"v({name})")) for name in ("outp", "outn")}
    if "time" not in wave or any(column is None for column in columns.values()):
        raise MeasureError(f"{path}: no time, outp and outn columns")
    frequency = frequency_by_edges(wave["time"], columns["outp"], columns["outn"],
                                   window_ns[0] * 1e-9, window_ns[1] * 1e-9)
    low, high = bands.window(band, vtune)
    if not low <= frequency <= high:
        raise MeasureError(f"{path.name}: {frequency / 1e9:.4f} GHz is outside the "
                           f"{BANDS[band]} band's {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    return frequency


def measure_pushing(setup, band, vtune, steps=None, workers=2, sources=None, run_ns=RUN_NS,
                    window_ns=WINDOW_NS):
    """Pushing of the running core by its tail current and by each pair device's gate.

    Each source is stepped by +step and -step in two transients of the probe circuit, the
    other probes held at zero. steps maps "tail" (A) and "gate" (V) to the step, STEPS by
    default. Returns a Pushing for each source by name.
    """
    steps = STEPS if steps is None else steps
    if not window_ns[0] < window_ns[1] <= run_ns:
        raise MeasureError(f"window {window_ns} ns does not fit a {run_ns:g} ns run")
    probed, probes = probe_setup(setup)
    core = _core_probes(probes, band)
    chosen = list(core) if sources is None else list(sources)
    unknown = [name for name in chosen if name not in core]
    if unknown:
        raise MeasureError(f"core {band + 1} has no probe {', '.join(unknown)}")

    decks, plan = [], {}
    for name in chosen:
        step = _step_of(name, steps)
        tags = []
        for sign in (1, -1):
            tag = _tag(band, name, "p" if sign > 0 else "m", step)
            decks.append((tag, transient_deck(probed, probes, band, vtune, tag,
                                              core[name].parameter, sign * step, run_ns,
                                              window_ns[0])))
            tags.append(tag)
        plan[name] = (step, tags)
    outputs = run_decks(setup.folder, decks, workers)

    results = {}
    for name, (step, (plus, minus)) in plan.items():
        f_plus = read_frequency(setup.folder, plus, band, vtune, window_ns)
        f_minus = read_frequency(setup.folder, minus, band, vtune, window_ns)
        seconds = run_seconds(outputs[plus]) + run_seconds(outputs[minus])
        results[name] = Pushing(central_difference(f_plus, f_minus, step), f_plus, f_minus,
                                step, seconds)
    return results


# NOISE

def _check_sweep(frequency, tag):
    low, high = SWEEP_SPAN_HZ
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{tag}: the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz, does not "
                           f"hold {low:g} to {high:g} Hz")


def tail_noise(setup, band, vtune, sweep=SWEEP):
    """(frequency, A^2/Hz) of the running tail's whole drain current in circuit."""
    probed, probes = probe_setup(setup)
    probe = _core_probes(probes, band)["tail"]
    tag = f"push_noise_{band}_tail"
    output = gate(f"tail{probe.core}_current")
    node = gate(f"s{probe.core}")
    ngspice(Path(setup.folder), tag, "\n".join([
        probed.circuit(band, "tail current noise"), probe_values(probes),
        f"inoise_in {node} 0 dc 0 ac 1", "", ".control", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=8", f"alter vvt dc = {vtune:.5f}",
        f"noise v({output}) inoise_in {sweep}", "setplot noise1",
        f"wrdata {tag}.txt onoise_spectrum", ".endc", ".end", ""]))
    wave = read_wave(Path(setup.folder) / f"{tag}.txt",
                     required=("frequency", "onoise_spectrum"), min_samples=2)
    _check_sweep(wave["frequency"], tag)
    return wave["frequency"], wave["onoise_spectrum"] ** 2


def _device(name, model):
    return f"@m.{name}.m{model}"


def gate_noise(setup, band, vtune, sweep=SWEEP):
    """(frequency, V^2/Hz) of each running pair device, by probe name.

    A copy of each device is held by ideal sources at the bias that the whole macro gives it,
    and its drain-current noise is divided by its gm^2. In circuit the drain also carries the
    tail's and the partner's noise, which belong to other terms.
    """
    probed, probes = probe_setup(setup)
    pair = {name: probe for name, probe in _core_probes(probes, band).items()
            if name.startswith("gate_")}
    folder = Path(setup.folder)
    tag = f"push_noise_{band}_gates"

    # TERMINALS IN CIRCUIT
    deck = folder / f"{tag}_circuit.sp"
    deck.write_text(probed.circuit(band, "devices") + probe_values(probes) + "\n.end\n")
    devices = {device.path: device for device in mos_devices(deck)}

    lines = [probed.circuit(band, "gate noise of the pair"), probe_values(probes), "",
             "* DEVICE COPIES"]
    control = ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               f"alter vvt dc = {vtune:.5f}", "op"]
    copies, printed, output = {}, [], "0"
    for name, probe in pair.items():
        path = f"xdut.xcore.{probe.device}"
        if path not in devices:
            raise MeasureError(f"{path} is not in the circuit")
        device = devices[path]
        copy = f"xcopy_{name}"
        terminals = dict(zip("dgsb", (device.drain, device.gate, device.source, device.body)))
        lines.append(f"{copy} {' '.join(f'{copy}_{t}' for t in 'dgsb')} {device.model} "
                     f"{probe.fields}")
        for terminal, node in terminals.items():
            ac = " ac 1" if terminal == "g" else ""
            lines.append(f"v{copy}_{terminal} {copy}_{terminal} 0 dc 0{ac}")
            if node != "0":
                control += [f"let bias_{name}_{terminal} = v({node})",
                            f"alter v{copy}_{terminal} dc = $&bias_{name}_{terminal}"]
        # The drain currents add in a chain of unit transresistances.
        lines.append(f"h{copy} {copy}_out {output} v{copy}_d 1")
        output = f"{copy}_out"
        copies[name] = (copy, device)
        printed += [f"{_device(copy, device.model)}[gm]", f"{_device(copy, device.model)}[id]",
                    f"{_device(path, device.model)}[id]"]
    first = next(iter(copies.values()))[0]
    vectors = " ".join(f"onoise.m.{copy}.m{device.model}" for copy, device in copies.values())
    # A second op would name the noise plot noise2, so gm and id are read after the noise
    # analysis, from its own operating point.
    control += [f"noise v({output}) v{first}_g {sweep} 1", "setplot noise1",
                f"wrdata {tag}.txt {vectors}", "echo COPY_BEGIN", "print " + " ".join(printed),
                ".endc", ".end", ""]
    result = ngspice(folder, tag, "\n".join(lines + control))

    # BIAS CHECK AND GATE-REFERRED DENSITY
    values = op_values(result, "COPY_BEGIN")
    wave = read_wave(folder / f"{tag}.txt", required=("frequency",), min_samples=2)
    _check_sweep(wave["frequency"], tag)
    densities = {}
    for name, (copy, device) in copies.items():
        try:
            gm = values[f"{_device(copy, device.model)}[gm]".lower()]
            current = values[f"{_device(copy, device.model)}[id]".lower()]
            in_circuit = values[f"{_device(device.path, device.model)}[id]".lower()]
        except KeyError as missing:
            raise MeasureError(f"{tag}: no operating point value {missing}") from None
        if gm <= 0 or in_circuit <= 0:
            raise MeasureError(f"{tag}: {device.path} carries {in_circuit:g} A in circuit and its "
                               f"copy has gm {gm:g} S")
        if abs(current / in_circuit - 1) > COPY_CURRENT_TOLERANCE:
            raise MeasureError(f"{tag}: copy of {device.path} carries {current * 1e3:.4f} mA, "
                               f"the device in circuit {in_circuit * 1e3:.4f} mA")
        column = f"onoise.m.{copy}.m{device.model}".lower()
        if column not in wave:
            raise MeasureError(f"{tag}.txt has no {column}")
        densities[name] = (wave["frequency"], wave[column] ** 2 / gm ** 2)
    return densities


# CARRIER TERMS

def fm_terms(pushing, densities, offset=OFFSET_HZ):
    """(K, S at offset, dBc/Hz) of each source named in both pushing and densities."""
    missing = sorted(set(pushing) ^ set(densities))
    if missing:
        raise MeasureError(f"pushing and noise do not cover the same sources: {', '.join(missing)}")
    terms = {}
    for name, result in pushing.items():
        density = density_at(*densities[name], offset)
        terms[name] = (result.gain, density, fm_term(result.gain, density, offset))
    return terms


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m edevo.pushing",
                                     description="Pushing and slow noise of the running core.")
    parser.add_argument("band", type=int, choices=sorted(BANDS))
    parser.add_argument("vtune", type=float)
    parser.add_argument("--tail-step", type=float, default=STEPS["tail"], help="A")
    parser.add_argument("--gate-step", type=float, default=STEPS["gate"], help="V")
    parser.add_argument("--sources", nargs="*", help="probe names, every one by default")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--no-noise", action="store_true", help="pushing only")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    setup = Setup(folder, header, netlist, Path.cwd())
    tag = CARRIERS[args.band][0]
    steps = {"tail": args.tail_step, "gate": args.gate_step}

    pushing = measure_pushing(setup, args.band, args.vtune, steps, args.workers, args.sources)
    for name, result in pushing.items():
        unit = ("mhz_ma", 1e-9) if name == "tail" else ("mhz_v", 1e-6)
        figure(f"{tag}_push_{name}_{unit[0]}", result.gain, unit[1], 4)
        figure(f"{tag}_push_{name}_f_plus_ghz", result.f_plus, 1e-9, 7)
        figure(f"{tag}_push_{name}_f_minus_ghz", result.f_minus, 1e-9, 7)
        figure(f"{tag}_push_{name}_run_s", result.seconds / 2, 1.0, 1)
    if args.no_noise:
        return 0

    densities = {"tail": tail_noise(setup, args.band, args.vtune)}
    densities.update(gate_noise(setup, args.band, args.vtune))
    densities = {name: densities[name] for name in pushing}
    terms = fm_terms(pushing, densities)
    for name, (_, density, level) in terms.items():
        figure(f"{tag}_{name}_noise_log", math.log10(density), 1.0, 3)
        figure(f"{tag}_fm_{name}_dbc", level, 1.0, 2)
    return 0


if __name__ == "__main__":
    run(main)
