import csv
import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import integrate

from edevo import bands
from edevo.cli import figure, run
from edevo.measure import FOLLOW_TOLERANCE, kvco_max, swing, tone, worst
from edevo.netlist import mos_devices, parse
from edevo.wave import MeasureError, finite_number, point_file, read_wave

BOLTZMANN = 1.380649e-23
VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
BANDS = {0: "low", 1: "high"}
CARRIERS = {0: ("2g5", 2.5e9), 1: ("3g125", 3.125e9)}  # the band that holds each line rate
OFFSET_HZ = 1e6
CELLS = "vco_core"
WORKERS = 2  # ngspice runs at once, one thread each

# SWEEPS
# The small-signal sweeps run past the tuning range, so that the describing function can
# average each varactor group over its own swing at the ends of the range.
SWEEP_VTUNE = np.round(np.arange(-0.3, 2.1001, 0.05), 3) + 0.0
LOSS_VTUNE = np.round(np.arange(0.1, 1.7001, 0.1), 3)
FREQ_GRID = np.round(np.arange(1.8e9, 4.2001e9, 0.1e9), -6)
CURVE_VTUNE = np.round(np.arange(0.2, 1.6001, 0.05), 3)
SHIFT_A = 20e-9  # into each gate node of a group, about 20 mV on its 1 Mohm

# VARACTOR LOSS ESTIMATE
# The kit's nfet_01v8 has no gate or channel resistance. A 5 by 0.5 um finger with its poly
# contacted at both ends is taken as 120 ohm in series with its channel capacitance.
FINGER_OHM = 120.0
MIM_F_PER_UM2 = 2e-15

# Inductor series resistance, as vco_ind writes it (Q of 10 at 3 GHz)
INDUCTOR_Q = 10.0
INDUCTOR_Q_HZ = 3e9

GROUPS = ("xvar1_h", "xvar1_l", "xvar2_h", "xvar2_l")
GATE_NODES = {group: (f"{group[:5]}_gp{group[-1]}", f"{group[:5]}_gn{group[-1]}")
              for group in GROUPS}

LEFT_OUT = (
    "the pair's cyclostationary noise weighting: its white noise enters through F at the bias point "
    "and its flicker noise as a quasi-static offset on each gate",
    "core 2's tail and pair noise in the low band, where core 2 amplifies but does not set the "
    "frequency",
    "the noise of the switches and buffer beyond the loss that they add to the tank",
    "noise on vtune, iref and vdd (the tuning source is taken as noiseless)",
    "the amplitude's own noise (AM) and its conversion to phase",
    "the varactor loss, which is an estimate of 120 ohm per finger and not extracted",
)


# EQUATIONS

def describing_capacitance(capacitance, v0, amplitude, points=256):
    """(1/pi) * integral over a period of C(v0 + A cos t) sin^2 t: the large-signal capacitance.

    capacitance is a function of voltage that accepts numpy arrays.
    """
    theta = np.linspace(0.0, 2 * math.pi, points, endpoint=False)
    values = np.asarray(capacitance(v0 + amplitude * np.cos(theta)), dtype=float)
    return float(2.0 * np.mean(values * np.sin(theta) ** 2))


def resonance_hz(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def inductor_series_ohm(inductance):
    """Series resistance of the whole winding, both halves, at Q of 10 at 3 GHz."""
    return 2 * math.pi * INDUCTOR_Q_HZ * inductance / INDUCTOR_Q


def tank_amplitude(tail_a, parallel_ohm, headroom_v):
    """Differential peak amplitude of an NMOS cross-coupled pair, current- or headroom-limited."""
    return min(2 / math.pi * tail_a * parallel_ohm, 2 * headroom_v)


def leeson_dbc(f0, offset, q_loaded, noise_factor, signal_w, temp_k):
    """Leeson's white term, single sideband, in dBc/Hz."""
    white = 2 * noise_factor * BOLTZMANN * temp_k / signal_w
    resonator = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(white * resonator)


def noise_factor(active_a2, parallel_ohm, temp_k):
    """F = 1 + S_active / (4kT / R_p), with S_active in A^2/Hz across the tank."""
    if active_a2 < 0 or parallel_ohm <= 0:
        raise MeasureError(f"noise factor from {active_a2:g} A^2/Hz on {parallel_ohm:g} ohm")
    return 1 + active_a2 / (4 * BOLTZMANN * temp_k / parallel_ohm)


def fm_dbc(gain, density, offset):
    """Phase noise of a slow source n of density S_n pushing by K = df/dn: K^2 S_n / (2 fm^2)."""
    level = gain ** 2 * density / (2 * offset ** 2)
    if not level > 0 or not math.isfinite(level):
        raise MeasureError(f"FM term of K = {gain:g} on {density:g} per Hz is not a level")
    return 10 * math.log10(level)


def corner_offset(offsets, white, flicker):
    """Lowest offset where the FM sum falls to the white term, by log interpolation, or None."""
    offsets, white, flicker = (np.asarray(values, dtype=float) for values in (offsets, white, flicker))
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets must rise")
    above = flicker - white
    if above[0] < 0:
        return None
    for index in range(1, offsets.size):
        if above[index] <= 0:
            share = above[index - 1] / (above[index - 1] - above[index])
            low, high = np.log(offsets[index - 1]), np.log(offsets[index])
            return float(np.exp(low + share * (high - low)))
    return None


def power_sum_dbc(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# SIMULATION

def ngspice(folder, name, text):
    """Run one deck in folder; any ngspice error is a failed simulation."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited {result.returncode} (see {log})")
    for line in output.splitlines():
        if line.startswith("Error") or "Timestep too small" in line or "singular matrix" in line:
            raise MeasureError(f"{deck}: {line.strip()} (see {log})")
    return output


class Setup:
    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root

    def circuit(self, band, title):
        return f"""Edevo model, {title}, {BANDS[band]} band
.include {self.header}
.include {self.netlist}
.include {self.root}/benches/cml_div_load.spice
.include {self.root}/benches/fixture.spice
.include {self.root}/build/xschem/vco.spice

.param bandsel={band}
vsup vdd 0 {{vdd}}
vmacro vddm 0 {{vdd}}
xdut vddm 0 vtune iref en band outp outn vco
xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set bench_fixture
vvt vt_set 0 0.8
ven en_set 0 {{vdd}}
vband band_set 0 {{bandsel*vdd}}
"""


def tank_nodes(band):
    return f"xdut.t{band + 1}p", f"xdut.t{band + 1}n"


def gate(node):
    return f"xdut.xcore.{node}"


def sweep_deck(setup, band, tails):
    p, n = tank_nodes(band)
    grid = f"lin {len(FREQ_GRID)} {FREQ_GRID[0]:.6g} {FREQ_GRID[-1]:.6g}"
    lines = [setup.circuit(band, "tank sweeps"), f"iprobe {n} {p} dc 0 ac 1"]
    lines.append("rkill iref 0 1e12")
    lines += [f"ish_{node} 0 {gate(node)} dc 0" for nodes in GATE_NODES.values() for node in nodes]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]

    def set_shift(group, current):
        return [f"alter ish_{node} dc = {current:.6g}" for node in GATE_NODES[group]]

    def ac(tag):
        steps = [f"ac {grid}", f"let zr = real(v({p}) - v({n}))", f"let zi = imag(v({p}) - v({n}))",
                 "let f = real(frequency)"]
        steps += [f"let k_{group} = real(v({gate(GATE_NODES[group][0])}) / v({p}))"
                  for group in GROUPS]
        ratios = " ".join(f"k_{group}" for group in GROUPS)
        return steps + [f"wrdata {tag}.txt f zr zi {ratios}", "destroy all"]

    # OPERATING POINT
    names = [f"v(xdut.xcore.s{band + 1})", "v(vddm)"]
    names += [f"@m.{device.path}.m{device.model}[id]" for device in tails]
    names += [f"v({gate(node)})" for nodes in GATE_NODES.values() for node in nodes]
    lines += ["alter vvt dc = 0.8", "op", "echo OP_BEGIN", "print " + " ".join(names)]
    for group in GROUPS:
        lines += set_shift(group, SHIFT_A) + ["op", "echo SHIFT " + group]
        lines += ["print " + " ".join(f"v({gate(node)})" for node in GATE_NODES[group])]
        lines += set_shift(group, 0.0)

    # TAILS ON
    for vt in SWEEP_VTUNE:
        lines.append(f"alter vvt dc = {vt:.3f}")
        lines += ac(f"on_{band}_{vt:.3f}")
        for group in GROUPS:
            lines += set_shift(group, SHIFT_A) + ac(f"shift_{band}_{group}_{vt:.3f}")
            lines += set_shift(group, 0.0)

    # TAILS OFF
    # One ohm on the reference turns every tail and the buffer's sinks off, as in the
    # loop-gain bench.
    lines.append("alter rkill = 1")
    for vt in LOSS_VTUNE:
        lines.append(f"alter vvt dc = {vt:.3f}")
        lines += ac(f"off_{band}_{vt:.3f}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_vectors(devices):
    names = ["inoise_spectrum", "onoise_spectrum"]
    for device in devices:
        base = f"onoise.m.{device.path}.m{device.model}"
        names += [base, f"{base}.id", f"{base}.1overf"]
    return " ".join(names)


def noise_deck(setup, band, vt, output, probe, sweep, tag, devices=()):
    return "\n".join([
        setup.circuit(band, "noise"), probe, "", ".control", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=8", f"alter vvt dc = {vt:.5f}",
        f"noise {output} {probe.split()[0]} {sweep} 1", "setplot noise1",
        f"wrdata {tag}.txt {noise_vectors(devices)}", ".endc", ".end", ""])


def vtune_pin_farad(setup, band, vt):
    """Capacitance into the vtune pin at 1 MHz, less the bench's 2 kohm source."""
    output = ngspice(setup.folder, f"vtune_pin_{band}", "\n".join([
        setup.circuit(band, "vtune pin"), "ipin 0 vtune dc 0 ac 1", "", ".control",
        f"alter vvt dc = {vt:.5f}", "ac lin 1 1e6 1e6", "let y = 1 / v(vtune) - 1 / 2000",
        "echo PIN_BEGIN", "print imag(y)", ".endc", ".end", ""]))
    susceptance = next(iter(op_values(output, "PIN_BEGIN").values()))
    return susceptance / (2 * math.pi * 1e6)


def tune_deck(setup):
    # The tune bench's own circuit and control block, with the command's models and cells.
    text = (Path(setup.root) / "benches" / "tune.spice").read_text()
    body, skipping = [], False
    for line in text.splitlines()[1:]:
        marker = line.strip().upper()
        if marker == "* SETTLE RUNS":
            skipping = True
        elif marker == "* END SETTLE RUNS":
            skipping = False
        elif not skipping and not line.lower().startswith(".include"):
            body.append(line)
    if skipping:
        raise MeasureError("benches/tune.spice: SETTLE RUNS has no end")
    head = setup.circuit(0, "tuning transients").splitlines()[:6]
    return "\n".join(head + body) + "\n"


# READING

def op_values(output, marker):
    """Values printed by the first print after the echo of marker, by lower-case name."""
    lines = output.splitlines()
    try:
        start = lines.index(marker)
    except ValueError:
        raise MeasureError(f"no '{marker}' section in the ngspice output") from None
    values = {}
    for line in lines[start + 1:]:
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = finite_number(match.group(2), match.group(1))
        elif values:
            break
    if not values:
        raise MeasureError(f"nothing printed after '{marker}'")
    return values


def read_ac(folder, tag):
    names = ("f", "zr", "zi") + tuple(f"k_{group}" for group in GROUPS)
    wave = read_wave(folder / f"{tag}.txt", required=names, min_samples=len(FREQ_GRID))
    frequency = wave["f"]
    if not np.allclose(frequency, FREQ_GRID, rtol=1e-6):
        raise MeasureError(f"{tag}.txt: frequency grid is not the model's")
    impedance = wave["zr"] + 1j * wave["zi"]
    return impedance, {group: wave[f"k_{group}"] for group in GROUPS}


def read_noise(folder, tag):
    path = folder / f"{tag}.txt"
    wave = read_wave(path, required=("onoise_spectrum", "inoise_spectrum"), min_samples=1)
    return wave


def array_sizes(netlist, band):
    """(coupling MIM capacitance, varactor fingers) of each group of a tank's array."""
    subcircuits, _ = parse(netlist)
    if CELLS not in subcircuits:
        raise MeasureError(f"{netlist}: no subcircuit {CELLS}")
    lines = [line.split() for line in subcircuits[CELLS].lines]
    sizes = {}
    for group in GROUPS:
        if group[4] != str(band + 1):
            continue
        node = GATE_NODES[group][0]
        mim, fingers = 0.0, 0
        for fields in lines:
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if node not in nodes:
                continue
            if "cap_mim" in nodes[-1]:
                mim += float(params["w"]) * float(params["l"]) * MIM_F_PER_UM2
            elif "nfet" in nodes[-1]:
                fingers += int(float(params.get("nf", 1)))
        if mim <= 0 or fingers <= 0:
            raise MeasureError(f"{netlist}: no MIM or varactor on {node}, so the core is not the "
                               "flat extraction that the model reads")
        sizes[group] = (mim, fingers)
    return sizes


def inductance(root, band):
    subcircuits, _ = parse(Path(root) / "build" / "xschem" / "vco.spice")
    for line in subcircuits["vco"].lines:
        fields = line.split()
        if fields[0].lower() == f"xl{band + 1}":
            for field in fields:
                if field.lower().startswith("l="):
                    return float(field[2:].lower().rstrip("h").replace("n", "e-9"))
    raise MeasureError(f"vco.spice: no inductor xl{band + 1} with an l= value")


# TANK MODEL

class Tank:
    """Small-signal tank data of one band over vtune and frequency, and the model built on it."""

    def __init__(self, folder, band, output, inductance_h, sizes):
        self.band = band
        self.inductance = inductance_h
        self.series_ohm = inductor_series_ohm(inductance_h)
        self.sizes = sizes
        omega = 2 * math.pi * FREQ_GRID
        inductor = 1.0 / (self.series_ohm + 1j * omega * inductance_h)

        # OPERATING POINT AND GATE SHIFTS
        values = op_values(output, "OP_BEGIN")
        self.op = values
        self.shift_v = {}
        for group in GROUPS:
            shifted = op_values(output, f"SHIFT {group}")
            node = GATE_NODES[group][0]
            self.shift_v[group] = shifted[f"v({gate(node)})"] - values[f"v({gate(node)})"]
            if not 0.5e-3 < self.shift_v[group] < 60e-3:
                raise MeasureError(f"gate shift of {group} is {self.shift_v[group] * 1e3:.1f} mV")

        # TAILS ON: CAPACITANCE, CONDUCTANCE AND EACH GROUP'S SLOPE
        self.capacitance = np.empty((len(SWEEP_VTUNE), len(FREQ_GRID)))
        self.conductance = np.empty_like(self.capacitance)
        self.slope = {group: np.empty_like(self.capacitance) for group in GROUPS}
        def tank(tag):
            impedance, ratios = read_ac(folder, tag)
            return np.imag(1 / impedance - inductor) / omega, np.real(1 / impedance), ratios

        for i, vt in enumerate(SWEEP_VTUNE):
            self.capacitance[i], self.conductance[i], _ = tank(f"on_{band}_{vt:.3f}")
            for group in GROUPS:
                shifted = tank(f"shift_{band}_{group}_{vt:.3f}")[0]
                self.slope[group][i] = (shifted - self.capacitance[i]) / self.shift_v[group]

        # Capacitance of each group against vtune, up to a constant, which the average removes
        self.profile = {group: -integrate.cumulative_trapezoid(self.slope[group], SWEEP_VTUNE,
                                                               axis=0, initial=0)
                        for group in GROUPS}

        # TAILS OFF
        self.capacitance_off = np.empty((len(LOSS_VTUNE), len(FREQ_GRID)))
        self.conductance_off = np.empty_like(self.capacitance_off)
        self.ratio = {group: np.empty_like(self.capacitance_off) for group in GROUPS}
        for i, vt in enumerate(LOSS_VTUNE):
            self.capacitance_off[i], self.conductance_off[i], ratios = tank(f"off_{band}_{vt:.3f}")
            for group in GROUPS:
                self.ratio[group][i] = ratios[group]

    # Interpolation over the two grids
    @staticmethod
    def _at(table, grid, vt, frequency):
        row = np.array([np.interp(frequency, FREQ_GRID, table[i]) for i in range(len(grid))])
        return float(np.interp(vt, grid, row))

    def varactor_conductance(self, vt, frequency):
        """Differential conductance of the estimated varactor series resistance."""
        omega = 2 * math.pi * frequency
        total = 0.0
        for group, (mim, fingers) in self.sizes.items():
            branch = mim * (1 - self._at(self.ratio[group], LOSS_VTUNE, vt, frequency))
            total += (omega * branch) ** 2 * FINGER_OHM / fingers / 2
        return total

    def parallel_ohm(self, vt, frequency):
        passive = self._at(self.conductance_off, LOSS_VTUNE, vt, frequency)
        return 1.0 / (passive + self.varactor_conductance(vt, frequency))

    def active_scale(self, vt, frequency):
        """Share of the pair's small-signal admittance left in steady oscillation.

        The active part's fundamental admittance compresses until its conductance cancels the
        tank loss, and its susceptance is taken to compress by the same factor.
        """
        negative = (self._at(self.conductance_off, LOSS_VTUNE, vt, frequency)
                    - self._at(self.conductance, SWEEP_VTUNE, vt, frequency))
        loss = 1.0 / self.parallel_ohm(vt, frequency)
        if negative <= loss:
            raise MeasureError(f"{BANDS[self.band]} band at vtune {vt} V: the pair's conductance "
                               f"{negative * 1e3:.2f} mS does not exceed the tank loss "
                               f"{loss * 1e3:.2f} mS, so the model has no oscillation")
        return loss / negative

    def gate_swing(self, group, vt, frequency, amplitude):
        return amplitude / 2 * self._at(self.ratio[group], LOSS_VTUNE, vt, frequency)

    def large_signal_capacitance(self, vt, frequency, amplitude):
        small = self._at(self.capacitance, SWEEP_VTUNE, vt, frequency)
        off = self._at(self.capacitance_off, LOSS_VTUNE, vt, frequency)
        total = off + self.active_scale(vt, frequency) * (small - off)
        for group in GROUPS:
            profile = np.array([np.interp(frequency, FREQ_GRID, row) for row in self.profile[group]])
            swing_v = self.gate_swing(group, vt, frequency, amplitude)
            curve = lambda v, profile=profile: np.interp(v, SWEEP_VTUNE, profile)
            total += describing_capacitance(curve, vt, swing_v) - float(curve(vt))
        return total

    def group_slope(self, group, vt, frequency, amplitude):
        """Large-signal dC/dV of the tank for both gate nodes of a group."""
        slope = np.array([np.interp(frequency, FREQ_GRID, row) for row in self.slope[group]])
        swing_v = self.gate_swing(group, vt, frequency, amplitude)
        return describing_capacitance(lambda v: np.interp(v, SWEEP_VTUNE, slope), vt, swing_v)

    def small_signal_hz(self, vt):
        frequency = 3e9
        for _ in range(30):
            capacitance = self._at(self.capacitance, SWEEP_VTUNE, vt, frequency)
            updated = resonance_hz(self.inductance, capacitance)
            if abs(updated / frequency - 1) < 1e-7:
                break
            frequency = updated
        return updated

    def solve(self, vt, tail_a, headroom_v):
        """(frequency, differential amplitude, parallel resistance, capacitance) at one vtune."""
        frequency = self.small_signal_hz(vt)
        for _ in range(40):
            resistance = self.parallel_ohm(vt, frequency)
            amplitude = tank_amplitude(tail_a, resistance, headroom_v)
            capacitance = self.large_signal_capacitance(vt, frequency, amplitude)
            updated = resonance_hz(self.inductance, capacitance)
            if abs(updated / frequency - 1) < 1e-7:
                break
            frequency = updated
        else:
            raise MeasureError(f"model frequency at vtune {vt} V does not converge")
        return updated, amplitude, resistance, capacitance


# TRANSIENTS

def transient_hz(folder, band, vt):
    path = point_file(folder, "tune", band, vt)
    wave = read_wave(path, required=("time", "outp", "outn", "xdut.t1p", "xdut.t1n"),
                     repeated_scale=True)
    t = wave["time"]
    if swing(t, wave["outp"], wave["outn"], t[0], window_hz=bands.window(band, vt)) is None:
        raise MeasureError(f"{path.name}: no steady output tone")
    output = tone(t, wave["outp"], wave["outn"], t[0]).freq_hz
    if band == 0:
        tank1 = tone(t, wave["xdut.t1p"], wave["xdut.t1n"], t[0]).freq_hz
        if abs(output / tank1 - 1) > FOLLOW_TOLERANCE:
            raise MeasureError(f"{path.name}: output at {output / 1e9:.4f} GHz does not follow "
                               f"tank 1 at {tank1 / 1e9:.4f} GHz")
    return output


# PHASE NOISE

def device_power(wave, devices, suffix=""):
    """Sum of squared output noise densities of the devices, per frequency point."""
    total = 0.0
    for device in devices:
        name = f"onoise.m.{device.path}.m{device.model}{suffix}"
        if name not in wave:
            raise MeasureError(f"noise output has no {name}")
        total = total + wave[name] ** 2
    return total


OFFSETS = np.logspace(4, 7, 16)  # 10 kHz to 10 MHz, five points a decade
NOISE_SWEEP = "dec 10 1k 100meg"


class Carrier(NamedTuple):
    band: int
    tag: str
    vtune: float
    freq_hz: float
    amplitude: float  # differential peak, V, from the large-signal solve


def white_term(setup, tank, carrier, tails, pairs, temp_k):
    """Leeson's white term at the carrier: its inputs as figures, and the level against offset."""
    band, tag, vt0, f0, amplitude = carrier
    resistance = tank.parallel_ohm(vt0, f0)
    capacitance = tank.large_signal_capacitance(vt0, f0, amplitude)
    q_loaded = 2 * math.pi * f0 * capacitance * resistance
    signal_w = amplitude ** 2 / 2 / resistance

    # Noise of the running core's pair and tail at f0, referred to a current across the tank
    p, n = tank_nodes(band)
    name = f"noise_f0_{band}"
    ngspice(setup.folder, name, noise_deck(setup, band, vt0, f"v({p},{n})",
                                           f"iprobe {n} {p} dc 0 ac 1",
                                           f"lin 1 {f0:.8g} {f0:.8g}", name, tails + pairs))
    wave = read_noise(setup.folder, name)
    to_current = (wave["inoise_spectrum"] ** 2 / wave["onoise_spectrum"] ** 2)[0]
    pair_a2 = float(to_current * device_power(wave, pairs)[0])
    tail_a2 = float(to_current * device_power(wave, tails)[0])
    bias_point = noise_factor(pair_a2 + tail_a2, resistance, temp_k)
    scale = tank.active_scale(vt0, f0)
    compressed = noise_factor(scale * pair_a2 + tail_a2, resistance, temp_k)

    figure(f"{tag}_vtune_v", vt0, 1.0, 4)
    figure(f"{tag}_f_ghz", f0, 1e-9, 5)
    figure(f"{tag}_amp_mvpd", amplitude, 1e3, 1)
    figure(f"{tag}_rp_ohm", resistance, 1.0, 1)
    figure(f"{tag}_q", q_loaded, 1.0, 3)
    figure(f"{tag}_signal_uw", signal_w, 1e6, 1)
    figure(f"{tag}_noise_factor", bias_point, 1.0, 3)
    figure(f"{tag}_pair_compression", scale, 1.0, 3)
    figure(f"{tag}_noise_factor_compressed", compressed, 1.0, 3)
    figure(f"{tag}_white_compressed_dbc",
           leeson_dbc(f0, OFFSET_HZ, q_loaded, compressed, signal_w, temp_k), 1.0, 2)
    return lambda offset: leeson_dbc(f0, offset, q_loaded, bias_point, signal_w, temp_k)


def varactor_sources(setup, tank, carrier):
    """Pushing and node noise of every varactor gate node, {node: (K in Hz/V, freq, V^2/Hz)}."""
    band, _, vt0, f0, amplitude = carrier
    capacitance = tank.large_signal_capacitance(vt0, f0, amplitude)
    p, n = tank_nodes(band)
    sources = {}
    for group in GROUPS:
        # Half the group's slope: each of its two nodes moves one side of the tank
        gain = -f0 / (2 * capacitance) * tank.group_slope(group, vt0, f0, amplitude) / 2
        for node in GATE_NODES[group]:
            name = f"noise_{band}_{node}"
            ngspice(setup.folder, name, noise_deck(setup, band, vt0, f"v({gate(node)})",
                                                   f"iprobe {n} {p} dc 0 ac 1", NOISE_SWEEP, name))
            wave = read_noise(setup.folder, name)
            sources[node] = (gain, wave["frequency"], wave["onoise_spectrum"] ** 2)
    return sources


def transistor_sources(setup, carrier, workers):
    """Pushing measured in transients and density from .noise of the tail and pair gates."""
    from edevo import pushing

    band, tag, vt0, _, _ = carrier
    pushed = pushing.measure_pushing(setup, band, vt0, workers=workers)
    tail_freq, tail_density = pushing.tail_noise(setup, band, vt0, NOISE_SWEEP)
    gates = pushing.gate_noise(setup, band, vt0, NOISE_SWEEP)
    sources = {}
    for name, result in pushed.items():
        if name == "tail":
            sources[name] = (result.gain, tail_freq, tail_density)
            figure(f"{tag}_push_tail_mhz_ma", result.gain, 1e-9, 4)
            density = pushing.density_at(tail_freq, tail_density, OFFSET_HZ)
            figure(f"{tag}_tail_noise_pa_rthz", math.sqrt(density), 1e12, 2)
        else:
            frequency, density = gates[name]
            sources[name] = (result.gain, frequency, density)
            figure(f"{tag}_push_{name}_mhz_v", result.gain, 1e-6, 4)
            density = pushing.density_at(frequency, density, OFFSET_HZ)
            figure(f"{tag}_{name}_noise_nv_rthz", math.sqrt(density), 1e9, 2)
    return sources


def phase_noise(setup, tank, carrier, tails, pairs, temp_k, workers):
    """Every term at the carrier against offset; prints the 1 MHz figures and returns the rows."""
    from edevo import pushing

    tag = carrier.tag
    white = white_term(setup, tank, carrier, tails, pairs, temp_k)
    slow = transistor_sources(setup, carrier, workers)
    slow.update(varactor_sources(setup, tank, carrier))

    def terms_at(offset):
        return {name: fm_dbc(gain, pushing.density_at(frequency, density, offset), offset)
                for name, (gain, frequency, density) in slow.items()}

    rows = []
    for offset in OFFSETS:
        fm = terms_at(offset)
        rows.append((float(offset), white(offset), fm, power_sum_dbc([white(offset), *fm.values()])))

    # 1 MHZ FIGURES
    fm = terms_at(OFFSET_HZ)
    levels = [white(OFFSET_HZ), *fm.values()]
    figure(f"{tag}_white_dbc", white(OFFSET_HZ), 1.0, 2)
    figure(f"{tag}_fm_tail_dbc", fm["tail"], 1.0, 2)
    pair_terms = [level for name, level in fm.items() if name.startswith("gate_")]
    for name, level in fm.items():
        if name != "tail":
            figure(f"{tag}_fm_{name}_dbc", level, 1.0, 2)
    figure(f"{tag}_fm_pair_dbc", power_sum_dbc(pair_terms), 1.0, 2)
    varactors = [level for name, level in fm.items() if name.startswith("xvar")]
    figure(f"{tag}_fm_varactors_dbc", power_sum_dbc(varactors), 1.0, 2)
    figure(f"{tag}_fm_sum_dbc", power_sum_dbc(list(fm.values())), 1.0, 2)

    # Corner on a fine grid, so that it is not read off five points a decade
    fine = np.logspace(3, 8, 201)
    flicker = [power_sum_dbc(list(terms_at(offset).values())) for offset in fine]
    corner = corner_offset(fine, [white(offset) for offset in fine], flicker)
    if corner is not None:
        figure(f"{tag}_corner_khz", corner, 1e-3, 1)
    elif flicker[0] < white(fine[0]):
        print(f"{tag}: no 1/f3 corner, the FM sum is under the white term at 1 kHz")
    else:
        print(f"{tag}: no 1/f3 corner, the FM sum is over the white term up to 100 MHz")
    figure(f"pn_{tag}_dbc", power_sum_dbc(levels), 1.0, 2)
    return rows


def tuning_port(setup, tank, carrier, curve):
    """Static and dynamic Kvco, the pin's capacitance and the tuning input's sensitivity."""
    band, tag, vt0, f0, amplitude = carrier
    vtune = np.array([item[0] for item in curve])
    freq = np.array([item[1] for item in curve])
    kvco = float(np.interp(vt0, vtune, np.gradient(freq, vtune)))
    figure(f"{tag}_kvco_ghz_v", kvco, 1e-9, 4)

    # Above its 1 Mohm corner each gate node follows vtune through its own varactor, so only
    # about the share k of a vtune step reaches the varactor.
    slopes = {group: tank.group_slope(group, vt0, f0, amplitude) for group in GROUPS}
    followed = sum(slopes[group] * tank._at(tank.ratio[group], LOSS_VTUNE, vt0, f0)
                   for group in GROUPS)
    ratio = followed / sum(slopes.values())
    figure(f"{tag}_kvco_dynamic_ratio", ratio, 1.0, 3)
    figure(f"{tag}_kvco_dynamic_ghz_v", kvco * ratio, 1e-9, 4)
    figure(f"{tag}_vtune_pin_pf", vtune_pin_farad(setup, band, vt0), 1e12, 2)
    figure(f"{tag}_tuning_dbc_per_nv", fm_dbc(kvco, 1e-18, OFFSET_HZ), 1.0, 2)


# LARGE SIGNAL

def corrected_curve(curve, solved):
    """The bias-point curve scaled by the large-signal solves' ratio to it, between them.

    curve holds (vtune, frequency, ...) rows on the fine grid, and solved maps vtune to the
    large-signal (frequency, amplitude) at the tuning points. Each row keeps its bias-point
    frequency behind the corrected one, and its amplitude is interpolated between the solves.
    """
    points = sorted(solved)
    ratio = [solved[vt][0] / next(row[1] for row in curve if abs(row[0] - vt) < 1e-9)
             for vt in points]
    amplitude = [solved[vt][1] for vt in points]
    return [(row[0], row[1] * float(np.interp(row[0], points, ratio)), row[1],
             float(np.interp(row[0], points, amplitude))) + tuple(row[2:])
            for row in curve]


def carrier_vtune(curve, carrier_hz, band):
    vtune = np.array([row[0] for row in curve])
    freq = np.array([row[1] for row in curve])
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"the model's {BANDS[band]} band does not rise with vtune")
    if not freq[0] <= carrier_hz <= freq[-1]:
        raise MeasureError(f"{carrier_hz / 1e9} GHz is outside the model's {BANDS[band]} band "
                           f"({freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz)")
    return float(np.interp(carrier_hz, freq, vtune))


def start_tune(setup):
    """Start the sixteen tuning transients beside the model's own runs."""
    name = "tune"
    deck = setup.folder / f"{name}.sp"
    deck.write_text(tune_deck(setup))
    with (setup.folder / f"{name}.log").open("w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=setup.folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish_tune(setup, job):
    code = job.wait()
    output = (setup.folder / "tune.log").read_text(errors="replace")
    if code != 0:
        raise MeasureError(f"tune.sp: ngspice exited {code} (see tune.log)")
    for line in output.splitlines():
        if line.startswith("Error") or "Timestep too small" in line or "singular matrix" in line:
            raise MeasureError(f"tune.sp: {line.strip()} (see tune.log)")


def far_end(device, node):
    return device.source if device.drain == node else device.drain


def estimate(setup, temp_k):
    """Tuning curves, large-signal solves and phase-noise rows of both bands."""
    # The solvers import this module's deck writers, so they are imported where they are used.
    from edevo import large_signal

    folder, netlist, root = setup.folder, setup.netlist, setup.root

    # SMALL-SIGNAL TANKS
    tanks, devices, curves = {}, {}, {}
    for band in BANDS:
        probe_deck = folder / f"circuit_{band}.sp"
        probe_deck.write_text(setup.circuit(band, "circuit") + ".end\n")
        core = [device for device in mos_devices(probe_deck) if device.path.startswith("xdut.xcore.")]
        source = f"xdut.xcore.s{band + 1}"
        on_source = [d for d in core if source in (d.drain, d.source)]
        tails = [d for d in on_source if far_end(d, source).startswith("xdut.xcore.xtail")]
        pairs = [d for d in on_source if d not in tails and d.gate != d.drain]
        if not tails or len(pairs) != 2:
            raise MeasureError(f"core {band + 1}: {len(tails)} tail and {len(pairs)} pair devices")
        devices[band] = (tails, pairs)

        output = ngspice(folder, f"sweep_{band}", sweep_deck(setup, band, tails))
        tank = Tank(folder, band, output, inductance(root, band), array_sizes(netlist, band))
        tail_a = sum(abs(tank.op[f"@m.{d.path}.m{d.model}[id]"]) for d in tails)
        headroom = tank.op["v(vddm)"] - tank.op[f"v({source})"]
        figure(f"{BANDS[band]}_tail_ma", tail_a, 1e3, 3)
        tanks[band] = tank
        curves[band] = []
        for vt in CURVE_VTUNE:
            frequency, amplitude, resistance, capacitance = tank.solve(vt, tail_a, headroom)
            curves[band].append((vt, frequency, amplitude, resistance, capacitance))

    # LARGE-SIGNAL SOLVES
    guesses = [(band, vt, row[1], row[2]) for band in BANDS for vt in VTUNE
               for row in curves[band] if abs(row[0] - vt) < 1e-9]
    solved = dict(zip([(band, vt) for band, vt, _, _ in guesses],
                      large_signal.solve_points(setup, guesses, workers=WORKERS)))
    carriers = {}
    for band in BANDS:
        curves[band] = corrected_curve(curves[band], {vt: solved[band, vt][:2] for vt in VTUNE})
        for vt in VTUNE:
            name = f"model_{BANDS[band]}_{vt:.1f}".replace(".", "v")
            figure(f"{name}_f_ghz", solved[band, vt][0], 1e-9, 5)
            figure(f"{name}_amp_mvpd", solved[band, vt][1], 1e3, 1)
        tag, carrier_hz = CARRIERS[band]
        vt0 = carrier_vtune(curves[band], carrier_hz, band)
        amplitude = float(np.interp(vt0, [row[0] for row in curves[band]],
                                    [row[3] for row in curves[band]]))
        carriers[band] = (band, vt0, carrier_hz, amplitude)
    at_carrier = large_signal.solve_points(setup, list(carriers.values()), workers=WORKERS)

    # PHASE NOISE
    noise_rows = {}
    for band, (f0, amplitude, *_) in zip(BANDS, at_carrier):
        carrier = Carrier(band, CARRIERS[band][0], carriers[band][1], f0, amplitude)
        tails, pairs = devices[band]
        noise_rows[band] = phase_noise(setup, tanks[band], carrier, tails, pairs, temp_k, WORKERS)
        tuning_port(setup, tanks[band], carrier, curves[band])
    return curves, solved, noise_rows


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", argv[0] if argv else ""))
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} not found (set SIGNOFF_DIR)")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and cells")
    temp_k = finite_number(os.environ.get("SIGNOFF_TEMP", ""), "SIGNOFF_TEMP") + 273.15
    root = Path.cwd()
    setup = Setup(folder, header, netlist, root)

    print("model: every figure below is an estimate from small-signal and forced large-signal "
          "runs of the extracted core")
    for item in LEFT_OUT:
        print(f"model: left out, {item}")
    tune_job = start_tune(setup)

    # A failed estimate must not leave the tuning transients running behind it.
    try:
        curves, solved, noise_rows = estimate(setup, temp_k)
    except BaseException:
        tune_job.kill()
        tune_job.wait()
        raise

    # AGREEMENT WITH THE TRANSISTORS
    finish_tune(setup, tune_job)
    errors = []
    for band in BANDS:
        model_f = [solved[band, vt][0] for vt in VTUNE]
        measured = [transient_hz(folder, band, vt) for vt in VTUNE]
        for vt, model_hz, tran_hz in zip(VTUNE, model_f, measured):
            error = 100 * (model_hz / tran_hz - 1)
            errors.append(abs(error))
            name = f"{BANDS[band]}_{vt:.1f}".replace(".", "v")
            figure(f"tran_{name}_f_ghz", tran_hz, 1e-9, 5)
            figure(f"error_{name}_pct", error, 1.0, 3)
        figure(f"kvco_{BANDS[band]}_max_ghz_v", kvco_max(VTUNE, model_f), 1.0, 4)
        curves[band] = [item + (dict(zip(VTUNE, measured)).get(round(item[0], 3)),)
                        for item in curves[band]]
    figure("freq_error_pct", worst(errors, pick=max), 1.0, 3)
    write_tables(folder, curves, noise_rows)
    return 0


def write_tables(folder, curves, noise_rows):
    with (folder / "model_curve.csv").open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vtune_v", "f_model_ghz", "f_small_signal_ghz", "amplitude_vpd",
                      "rp_ohm", "c_pf", "f_transistor_ghz"])
        for band, curve in curves.items():
            for vt, frequency, small, amplitude, _, resistance, capacitance, measured in curve:
                out.writerow([BANDS[band], f"{vt:.3f}", f"{frequency / 1e9:.6f}",
                              f"{small / 1e9:.6f}", f"{amplitude:.4f}", f"{resistance:.2f}",
                              f"{capacitance * 1e12:.5f}",
                              "" if measured is None else f"{measured / 1e9:.6f}"])
    for band, rows in noise_rows.items():
        tag = CARRIERS[band][0]
        names = list(rows[0][2])
        with (folder / f"model_noise_{tag}.csv").open("w", newline="") as handle:
            out = csv.writer(handle)
            out.writerow(["offset_hz", "white_dbc", *(f"fm_{name}_dbc" for name in names),
                          "total_dbc"])
            for offset, white, fm, total in rows:
                out.writerow([f"{offset:.6g}", f"{white:.3f}",
                              *(f"{fm[name]:.3f}" for name in names), f"{total:.3f}"])


if __name__ == "__main__":
    run(main)
