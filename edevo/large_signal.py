import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from edevo.model import BANDS, GATE_NODES, gate, ngspice, tank_nodes
from edevo.netlist import parse
from edevo.wave import MeasureError, check_trace, read_wave

MIN_CYCLES = 3

# FORCED RUN TIMING
# The forcing rises over RISE_S. Until HOLD_S every floating node is servoed to its settled
# mean and vtune is held on its source; the servos fade out over RELEASE_S. The fundamental is
# taken over whole cycles from WINDOW_S on.
RISE_S = 1e-9
HOLD_S = 5e-9
RELEASE_S = 0.5e-9
WINDOW_S = 6.5e-9
WINDOW_CYCLES = 6
STEP_S = 4e-12  # largest step, as in the tune bench
# Servo transconductance. The coupling and switch nodes sit behind a few hundred fF, and a
# faster servo there rings against its own filter.
SERVO_GATE_S = 3e-3  # varactor gate nodes, about 2.4 to 5 pF each
SERVO_S = 0.5e-3  # every other floating node
SERVO_FILTER_S = 0.25e-9  # time constant of each of the servo's two filter poles

# FLOATING NODES
# Every node below has one DC path, a bias resistor, so in steady oscillation its mean sits where
# that resistor carries no mean current. A conducting switch joins two such nodes, so only their
# common mode is servoed and the channel itself sets their difference.
CORE_GATES = ("g2p", "g2n")
SWITCH_PAIRS = {  # nodes of each switch, and the band in which it conducts
    ("xcouplep_sx", "xcouplep_sy"): 1,
    ("xcouplen_sx", "xcouplen_sy"): 1,
    ("xccp_sx", "xccp_sy"): 0,
    ("xccn_sx", "xccn_sy"): 0,
    ("xbandsw_sp", "xbandsw_sn"): 0,
}
CORE = "vco_core"
MACRO_NETS = ("vddm", "0", "vtune", "iref", "en", "band", "outp", "outn")  # xdut in the deck

# SOLVER
# After the first step each fit is local, so a step under the tolerance leaves an error of
# second order in it.
MAX_ITERATIONS = 4
FIRST_SPANS = (0.25, 0.02)  # relative offsets in amplitude and frequency of the fitted points
LATER_SPANS = (0.03, 0.003)
AMPLITUDE_TOLERANCE = 0.05
FREQUENCY_TOLERANCE = 3e-3
STEP_LIMITS = (0.4, 0.05)  # largest relative step in amplitude and frequency
AMPLITUDE_RANGE = (0.05, 4.0)  # differential peak, V


class Solution(NamedTuple):
    frequency_hz: float
    amplitude_v: float  # differential peak of the oscillating tank
    iterations: int
    residual_s: float  # |Y1| at the last simulated point
    step: float  # largest relative change of the last update


# FUNDAMENTAL

def fundamental(t, signal, frequency, cycles=None):
    """Complex amplitude P of the fundamental, signal = Re(P exp(j 2 pi f t)) + harmonics.

    Taken over the last whole cycles of the record (all that fit, or the given count), with the
    signal linear between samples, so that non-uniform time steps need no resampling.
    """
    t, signal = check_trace(t, signal, min_samples=8)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency!r} is not a positive number")
    period = 1.0 / frequency
    whole = math.floor((t[-1] - t[0]) / period + 1e-9)
    if cycles is not None:
        if cycles > whole:
            raise MeasureError(f"record holds {whole} whole cycles, {cycles} asked for")
        whole = cycles
    if whole < MIN_CYCLES:
        raise MeasureError(f"record holds {whole} whole cycles, at least {MIN_CYCLES} needed")
    start, stop = t[-1] - whole * period, t[-1]

    # Window edges
    inside = t > start
    first = int(np.argmax(inside))
    if first > 0:
        value = np.interp(start, t[first - 1:first + 1], signal[first - 1:first + 1])
        t = np.concatenate(([start], t[first:]))
        signal = np.concatenate(([value], signal[first:]))
    if np.diff(t).max() > period / 16:
        raise MeasureError(f"time step of {np.diff(t).max() * 1e12:.1f} ps is too coarse for "
                           f"{frequency / 1e9:.4f} GHz")

    # Exact integral of each linear segment times exp(-j w t)
    omega = 2 * math.pi * frequency
    a, b = t[:-1], t[1:]
    slope = np.diff(signal) / (b - a)
    edge_a, edge_b = np.exp(-1j * omega * a), np.exp(-1j * omega * b)
    integral = (signal[:-1] * 1j / omega * (edge_b - edge_a)
                + slope * ((b - a) * 1j * edge_b / omega + (edge_b - edge_a) / omega ** 2))
    return complex(2.0 * integral.sum() / (stop - start))


# SOLVER STEP

def linear_root(samples):
    """(amplitude, frequency) where the fitted Y1 of the samples crosses zero.

    samples holds three or more (amplitude V, frequency Hz, complex Y1), the first being the base
    point. A*Re(Y1) and f*Im(Y1) are fitted as planes in A and f^2, the forms that a limiting
    pair (a conductance less I1/A) and an LC tank (2 pi f C - 1/(2 pi f L)) take exactly.
    """
    if len(samples) < 3:
        raise MeasureError(f"{len(samples)} admittance samples, at least 3 needed")
    data = np.array([(a, f, y.real, y.imag) for a, f, y in samples], dtype=float)
    if not np.isfinite(data).all() or (data[:, :2] <= 0).any():
        raise MeasureError("admittance sample is not finite or has a non-positive coordinate")
    base_a, base_f = data[0, 0], data[0, 1]
    amplitude, square = data[:, 0] / base_a - 1, (data[:, 1] / base_f) ** 2 - 1
    targets = np.column_stack([data[:, 0] / base_a * data[:, 2], data[:, 1] / base_f * data[:, 3]])
    terms = np.column_stack([np.ones(len(data)), amplitude, square])
    fit, _, rank, _ = np.linalg.lstsq(terms, targets, rcond=None)
    if rank < 3:
        raise MeasureError("admittance samples do not span amplitude and frequency")
    value, jacobian = fit[0], fit[1:].T  # rows A*Re and f*Im, columns A and f^2
    if abs(np.linalg.det(jacobian)) < 1e-9 * np.abs(jacobian).max() ** 2:
        raise MeasureError("admittance does not change with amplitude and frequency apart")
    change_a, change_square = np.linalg.solve(jacobian, -value)
    if change_square <= -1:
        raise MeasureError("fitted admittance has no real frequency root")
    relative = np.array([change_a, math.sqrt(1 + change_square) - 1])
    for index, limit in enumerate(STEP_LIMITS):
        relative[index] = max(-limit, min(limit, relative[index]))
    return base_a * (1 + relative[0]), base_f * (1 + relative[1])


def design(amplitude, frequency, spans):
    return [(amplitude, frequency), (amplitude * (1 + spans[0]), frequency),
            (amplitude, frequency * (1 + spans[1]))]


def iterate(evaluate, amplitude, frequency):
    """Newton iteration on Y1(amplitude, frequency) = 0, with a fresh three-point fit each step.

    evaluate(points, iteration) returns Y1 at each (amplitude, frequency) of points. The first
    fit spans a wide box around the guess, so its step is never taken as the last.
    """
    change = math.inf
    for iteration in range(1, MAX_ITERATIONS + 1):
        points = design(amplitude, frequency, FIRST_SPANS if iteration == 1 else LATER_SPANS)
        values = evaluate(points, iteration)
        if len(values) != len(points):
            raise MeasureError(f"{len(values)} admittances for {len(points)} forced points")
        new_amplitude, new_frequency = linear_root([(a, f, y) for (a, f), y in zip(points, values)])
        if not AMPLITUDE_RANGE[0] < new_amplitude < AMPLITUDE_RANGE[1]:
            raise MeasureError(f"amplitude step to {new_amplitude:.3f} V leaves "
                               f"{AMPLITUDE_RANGE[0]} to {AMPLITUDE_RANGE[1]} V")
        steps = (abs(new_amplitude / amplitude - 1), abs(new_frequency / frequency - 1))
        change = max(steps)
        amplitude, frequency = new_amplitude, new_frequency
        if iteration > 1 and steps[0] < AMPLITUDE_TOLERANCE and steps[1] < FREQUENCY_TOLERANCE:
            return Solution(float(frequency), float(amplitude), iteration, float(abs(values[0])),
                            float(change))
    raise MeasureError(f"no convergence in {MAX_ITERATIONS} iterations (last step {change:.2e})")


# DECK

def _model_name(fields):
    plain = [field for field in fields if "=" not in field]
    return plain[-1].lower()


def bias_nodes(netlist):
    """Bias node of every floating node, from the core's own resistors."""
    subcircuits, _ = parse(netlist)
    if CORE not in subcircuits:
        raise MeasureError(f"{netlist}: no subcircuit {CORE}")
    resistors = {}
    for line in subcircuits[CORE].lines:
        fields = line.split()
        if "res_" in _model_name(fields):
            length = next((field[2:].lower() for field in fields
                           if field.lower().startswith("l=")), None)
            try:
                length = float(length[:-1]) * 1e3 if length.endswith("k") else float(length)
            except (AttributeError, ValueError):
                raise MeasureError(f"{netlist}: resistor {fields[0]} has no length") from None
            for node, other in ((fields[1].lower(), fields[2].lower()),
                                (fields[2].lower(), fields[1].lower())):
                resistors.setdefault(node, []).append((other, length))
    floating = [node for nodes in GATE_NODES.values() for node in nodes]
    floating += list(CORE_GATES) + [node for pair in SWITCH_PAIRS for node in pair]
    found = {}
    for node in floating:
        paths = resistors.get(node, [])
        if len(paths) != 1 or paths[0][1] is None:
            raise MeasureError(f"{netlist}: {node} has {len(paths)} bias resistors, not one "
                               "with a length, so the core is not the flat extraction")
        found[node] = paths[0]
    for pair in SWITCH_PAIRS:
        (first, first_l), (second, second_l) = found[pair[0]], found[pair[1]]
        if first != second or abs(first_l / second_l - 1) > 0.01:
            raise MeasureError(f"{netlist}: {pair[0]} and {pair[1]} have unequal bias paths")
    return {node: other for node, (other, _) in found.items()}


def static_cells(setup, band):
    """The macro and fixture with their logic cells replaced by the mode's static levels.

    In steady oscillation the logic only holds its outputs on the rails, and its cells would
    cost more simulation time than the core.
    """
    root = Path(setup.root)
    macro, _ = parse(root / "build" / "xschem" / "vco.spice")
    fixture, _ = parse(root / "benches" / "fixture.spice")
    cells, _ = parse(setup.netlist)
    for name, table in (("vco", macro), ("bench_fixture", fixture), ("vco_ctrl", cells)):
        if name not in table:
            raise MeasureError(f"no subcircuit {name} for the forced deck")

    levels = {"run": 1, "run_n": 0, "lb_on": 1 - band, "lb_off": band, "hb_on": band,
              "hb_off": 1 - band}
    ports = cells["vco_ctrl"].ports
    if not set(levels) | {"en", "band", "vdd", "vss"} <= set(ports):
        raise MeasureError(f"vco_ctrl ports {' '.join(ports)} are not the mode table's")
    lines = [f".subckt ctrl_static {' '.join(ports)}"]
    lines += [f"v{port} {port} vss {{{levels[port]}*vdd}}" for port in ports if port in levels]
    lines += ["ren en vss 1meg", "rband band vss 1meg", ".ends", ""]

    body, replaced = [], 0
    for line in macro["vco"].lines:
        fields = line.split()
        if _model_name(fields) == "vco_ctrl":
            fields = ["ctrl_static" if field.lower() == "vco_ctrl" else field for field in fields]
            replaced += 1
        body.append(" ".join(fields))
    if replaced != 1:
        raise MeasureError(f"vco has {replaced} vco_ctrl instances, not one")
    lines += [f".subckt vco_static {' '.join(macro['vco'].ports)}", *body, ".ends", ""]

    kept = [line for line in fixture["bench_fixture"].lines
            if not _model_name(line.split()).startswith("sky130_fd_sc")]
    lines += [f".subckt fixture_static {' '.join(fixture['bench_fixture'].ports)}", *kept,
              ".ends", ""]
    return "\n".join(lines)


def flat_namer(setup):
    """Top-level name of a vco_core net in the forced deck, through the core's and macro's ports."""
    cells, _ = parse(setup.netlist)
    macro, _ = parse(Path(setup.root) / "build" / "xschem" / "vco.spice")
    core_ports = cells[CORE].ports
    instances = [line.split() for line in macro["vco"].lines if _model_name(line.split()) == CORE]
    if len(instances) != 1:
        raise MeasureError(f"vco has {len(instances)} {CORE} instances, not one")
    core_nets = [field.lower() for field in instances[0][1:] if "=" not in field][:-1]
    if len(core_nets) != len(core_ports):
        raise MeasureError(f"{CORE} instance has {len(core_nets)} nodes, its subcircuit "
                           f"{len(core_ports)} ports")
    macro_ports = macro["vco"].ports
    if len(macro_ports) != len(MACRO_NETS):
        raise MeasureError(f"vco has {len(macro_ports)} ports, the forced deck {len(MACRO_NETS)}")

    def name(node):
        if node not in core_ports:
            return gate(node)
        net = core_nets[core_ports.index(node)]
        if net in macro_ports:
            return MACRO_NETS[macro_ports.index(net)]
        return f"xdut.{net}"
    return name


def servo_lines(band, bias, name):
    """A servo on the mean of each floating node, or of each conducting switch's node pair.

    The error is low-passed twice before it drives the node, so that the servo moves the node's
    charge and leaves its swing alone. An unfiltered servo loads the swing, and the node's mean
    then jumps by up to 90 mV when the servo lets go.
    """
    groups = []
    paired = set()
    for pair, on in SWITCH_PAIRS.items():
        if on == band:
            groups.append((pair[0], pair, bias[pair[0]]))
            paired.update(pair)
    groups += [(node, (node,), target) for node, target in bias.items() if node not in paired]
    varactors = {node for nodes in GATE_NODES.values() for node in nodes}
    lines = []
    for label, nodes, target in groups:
        servo = SERVO_GATE_S if label in varactors else SERVO_S
        mean = "+".join(f"v({name(node)})" for node in nodes)
        first, second = f"servo_{label}_a", f"servo_{label}_b"
        lines += [f"bsense_{label} 0 {first} i=({mean})/{len(nodes)}-v({name(target)})",
                  f"rsense_{label} {first} 0 1", f"csense_{label} {first} 0 {SERVO_FILTER_S:g}",
                  f"bfilter_{label} 0 {second} i=v({first})",
                  f"rfilter_{label} {second} 0 1", f"cfilter_{label} {second} 0 {SERVO_FILTER_S:g}"]
        lines += [f"bservo_{node} 0 {name(node)} i=-{servo:g}*v(hold)*v({second})"
                  for node in nodes]
    return lines


def forced_deck(setup, band, vtune, points, tag, saved=()):
    """One deck that forces the band's tank at each (amplitude, frequency) of points in turn."""
    p, n = tank_nodes(band)
    bias = bias_nodes(setup.netlist)
    name = flat_namer(setup)
    release = HOLD_S + RELEASE_S
    lines = [
        f"Edevo large-signal admittance, {BANDS[band]} band, vtune {vtune:.4f} V",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.root}/benches/cml_div_load.spice",
        static_cells(setup, band),
        f".param bandsel={band}",
        "vsup vdd 0 {vdd}",
        "vmacro vddm 0 {vdd}",
        f"xdut {' '.join(MACRO_NETS)} vco_static",
        "xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set fixture_static",
        f"vvt vt_set 0 {vtune:.6g}",
        "ven en_set 0 {vdd}",
        "vband band_set 0 {bandsel*vdd}",
        "",
        "* FORCING",
        "vamp amp 0 dc 0",
        "vfreq freq 0 dc 1",
        f"vmeter {p} force 0",
        f"bforce force {n} v=v(amp)*min(time/{RISE_S:g},1)*sin(6.283185307179586e9*v(freq)*time)",
        "",
        "* HOLD",
        f"vhold hold 0 pwl(0 1 {HOLD_S:g} 1 {release:g} 0)",
        "shold vt_set vtune hold 0 hold_switch",
        ".model hold_switch sw(vt=0.5 ron=20 roff=1e12)",
        *servo_lines(band, bias, name),
        "",
        ".save v(force) v({}) i(vmeter) {}".format(n, " ".join(f"v({node})" for node in saved)),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
    ]
    for index, (amplitude, frequency) in enumerate(points):
        stop = WINDOW_S + (WINDOW_CYCLES + 0.25) / frequency
        lines += [f"alter vamp dc = {amplitude:.8g}", f"alter vfreq dc = {frequency / 1e9:.10g}",
                  f"tran {STEP_S:g} {stop:.6g} {WINDOW_S:g} {STEP_S:g}",
                  f"let vd = v(force) - v({n})", "let idel = -i(vmeter)",
                  f"wrdata {tag}_{index}.txt vd idel {' '.join(f'v({node})' for node in saved)}",
                  "destroy all"]
    lines += ["rusage totalcputime", ".endc", ".end", ""]
    return "\n".join(lines)


def admittances(folder, tag, points):
    values = []
    for index, (amplitude, frequency) in enumerate(points):
        wave = read_wave(Path(folder) / f"{tag}_{index}.txt", required=("time", "vd", "idel"))
        voltage = fundamental(wave["time"], wave["vd"], frequency, WINDOW_CYCLES)
        current = fundamental(wave["time"], wave["idel"], frequency, WINDOW_CYCLES)
        if abs(abs(voltage) / amplitude - 1) > 0.01:
            raise MeasureError(f"{tag}_{index}.txt: forced amplitude reads {abs(voltage):.4f} V, "
                               f"not {amplitude:.4f} V")
        values.append(current / voltage)
    return values


# SOLVES

def solve_point(setup, band, vtune, f_guess, amp_guess, tag=None):
    """(frequency, differential peak amplitude, iterations, residual, step) of one tuning point."""
    if band not in BANDS:
        raise MeasureError(f"band {band!r} is not one of {sorted(BANDS)}")
    tag = tag or f"large_{band}_{vtune:.4f}".replace(".", "v")

    def evaluate(points, iteration):
        name = f"{tag}_{iteration}"
        ngspice(Path(setup.folder), name, forced_deck(setup, band, vtune, points, name))
        return admittances(setup.folder, name, points)

    try:
        return iterate(evaluate, float(amp_guess), float(f_guess))
    except MeasureError as error:
        raise MeasureError(f"{BANDS[band]} band at vtune {vtune} V: {error}") from None


def solve_points(setup, points, workers=2):
    """solve_point for each (band, vtune, f_guess, amp_guess), in order, workers decks at once."""
    points = [tuple(point) for point in points]
    tags = [f"large_{band}_{vtune:.4f}".replace(".", "v") for band, vtune, _, _ in points]
    if len(set(tags)) != len(tags):
        tags = [f"{tag}_{index}" for index, tag in enumerate(tags)]
    # Each job only waits on its own ngspice process, so threads are enough to run them apart.
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        jobs = [pool.submit(solve_point, setup, *point, tag=tag)
                for point, tag in zip(points, tags)]
        try:
            return [job.result() for job in jobs]
        except MeasureError:
            for job in jobs:
                job.cancel()
            raise
