import csv
import math
import os
import re
import subprocess
from pathlib import Path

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
    "the pair's triode region at the troughs, which .noise at the bias point cannot see",
    "the noise of the switches and buffer beyond the loss that they add to the tank",
    "noise on vtune, iref and vdd (the tuning source is taken as noiseless)",
    "the amplitude's own noise (AM) and its conversion through the pair's capacitance",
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


def leeson_dbc(f0, offset, q_loaded, noise_factor, signal_w, temp_k, flicker_corner_hz=0.0):
    """Leeson's single-sideband phase noise in dBc/Hz."""
    white = 2 * noise_factor * BOLTZMANN * temp_k / signal_w
    resonator = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    flicker = 1 + flicker_corner_hz / offset
    return 10 * math.log10(white * resonator * flicker)


def fm_dbc(gain_hz_per_v, noise_v2_per_hz, offset):
    """Phase noise of a small noise voltage on a tuning node, K^2 Sv / (2 fm^2), in dBc/Hz."""
    return 10 * math.log10(gain_hz_per_v ** 2 * noise_v2_per_hz / (2 * offset ** 2))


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
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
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


def carrier_noise(setup, tank, band, curve, tails, pairs, tail_a, headroom, temp_k):
    """Phase-noise terms at the band's carrier; prints them and returns them against offset."""
    folder = setup.folder
    source = f"xdut.xcore.s{band + 1}"

    # CARRIER
    tag, carrier = CARRIERS[band]
    freqs = np.array([item[1] for item in curve])
    if not freqs.min() <= carrier <= freqs.max():
        raise MeasureError(f"{carrier / 1e9} GHz is outside the model's {BANDS[band]} band "
                           f"({freqs.min() / 1e9:.3f} to {freqs.max() / 1e9:.3f} GHz)")
    vt0 = float(np.interp(carrier, freqs, CURVE_VTUNE))
    f0, amplitude, resistance, capacitance = tank.solve(vt0, tail_a, headroom)
    q_loaded = 2 * math.pi * f0 * capacitance * resistance
    signal_w = amplitude ** 2 / 2 / resistance
    figure(f"{tag}_vtune_v", vt0, 1.0, 4)
    figure(f"{tag}_q", q_loaded, 1.0, 3)
    figure(f"{tag}_amp_mvpd", amplitude, 1e3, 1)

    # Noise factor and flicker corner at the carrier
    p, n = tank_nodes(band)
    ngspice(folder, f"noise_f0_{band}", noise_deck(
        setup, band, vt0, f"v({p},{n})", f"iprobe {n} {p} dc 0 ac 1",
        f"lin 1 {f0:.8g} {f0:.8g}", f"noise_f0_{band}", tails + pairs))
    wave = read_noise(folder, f"noise_f0_{band}")
    active = device_power(wave, tails + pairs)
    everything = wave["onoise_spectrum"] ** 2
    active_a2 = float((wave["inoise_spectrum"] ** 2 * active / everything)[0])
    noise_factor = 1 + active_a2 / (4 * BOLTZMANN * temp_k / resistance)
    flicker = device_power(wave, tails + pairs, ".1overf")
    thermal = device_power(wave, tails + pairs, ".id")
    corner_hz = float((f0 * flicker / thermal)[0])
    figure(f"{tag}_noise_factor", noise_factor, 1.0, 3)
    figure(f"{tag}_flicker_corner_khz", corner_hz, 1e-3, 2)

    # Gate nodes and tail current at the offsets
    offsets_sweep = "dec 5 10k 100meg"
    terms = {}
    for group in GROUPS:
        share = -f0 / (2 * capacitance) * tank.group_slope(group, vt0, f0, amplitude) / 2
        for node in GATE_NODES[group]:
            ngspice(folder, f"noise_{band}_{node}", noise_deck(
                setup, band, vt0, f"v({gate(node)})", f"iprobe {n} {p} dc 0 ac 1",
                offsets_sweep, f"noise_{band}_{node}"))
            wave = read_noise(folder, f"noise_{band}_{node}")
            terms[node] = (share, wave["frequency"], wave["onoise_spectrum"] ** 2)
    ngspice(folder, f"noise_{band}_tail", noise_deck(
        setup, band, vt0, f"v({source})", f"itprobe 0 {source} dc 0 ac 1", offsets_sweep,
        f"noise_{band}_tail", tails))
    wave = read_noise(folder, f"noise_{band}_tail")
    tail_a2 = wave["inoise_spectrum"] ** 2 * device_power(wave, tails) / wave["onoise_spectrum"] ** 2
    step = 0.02 * tail_a
    up = tank.solve(vt0, tail_a + step, headroom)[0]
    down = tank.solve(vt0, tail_a - step, headroom)[0]
    tail_gain = (up - down) / (2 * step)
    figure(f"{tag}_df_dtail_mhz_ma", tail_gain, 1e-9, 4)
    kvco = (tank.solve(vt0 + 0.01, tail_a, headroom)[0]
            - tank.solve(vt0 - 0.01, tail_a, headroom)[0]) / 0.02
    figure(f"{tag}_kvco_ghz_v", kvco, 1e-9, 4)

    # Above its 1 Mohm corner each gate node follows vtune through its own varactor, so
    # only about the share k of a vtune step reaches the varactor.
    slopes = {group: tank.group_slope(group, vt0, f0, amplitude) for group in GROUPS}
    followed = sum(slopes[group] * tank._at(tank.ratio[group], LOSS_VTUNE, vt0, f0)
                   for group in GROUPS)
    ratio = followed / sum(slopes.values())
    figure(f"{tag}_kvco_dynamic_ratio", ratio, 1.0, 3)
    figure(f"{tag}_kvco_dynamic_ghz_v", kvco * ratio, 1e-9, 4)
    figure(f"{tag}_vtune_pin_pf", vtune_pin_farad(setup, band, vt0), 1e12, 2)

    rows = []
    for index, offset in enumerate(terms[GATE_NODES[GROUPS[0]][0]][1]):
        offset = float(offset)
        leeson = leeson_dbc(f0, offset, q_loaded, noise_factor, signal_w, temp_k, corner_hz)
        gates = {node: fm_dbc(share, float(noise[index]), offset)
                 for node, (share, _, noise) in terms.items() if share != 0}
        tail_term = fm_dbc(tail_gain, float(tail_a2[index]), offset) if tail_gain else None
        levels = [leeson, *gates.values()] + ([tail_term] if tail_term is not None else [])
        rows.append((offset, leeson, gates, tail_term, power_sum_dbc(levels)))
    at = min(rows, key=lambda row: abs(math.log(row[0] / OFFSET_HZ)))
    if abs(at[0] / OFFSET_HZ - 1) > 1e-3:
        raise MeasureError("the noise sweep has no point at 1 MHz")
    white = leeson_dbc(f0, OFFSET_HZ, q_loaded, noise_factor, signal_w, temp_k)
    figure(f"{tag}_leeson_white_dbc", white, 1.0, 2)
    figure(f"{tag}_leeson_dbc", at[1], 1.0, 2)
    for node, level in at[2].items():
        figure(f"{tag}_fm_{node}_dbc", level, 1.0, 2)
    if at[2]:
        figure(f"{tag}_fm_gates_dbc", power_sum_dbc(list(at[2].values())), 1.0, 2)
    figure(f"{tag}_fm_tail_dbc", at[3], 1.0, 2)
    figure(f"{tag}_tuning_dbc_per_nv", fm_dbc(kvco, 1e-18, OFFSET_HZ), 1.0, 2)
    figure(f"{tag}_pn_without_flicker_factor_dbc",
           power_sum_dbc([white, *at[2].values()] + ([at[3]] if at[3] is not None else [])),
           1.0, 2)
    figure(f"pn_{tag}_dbc", at[4], 1.0, 2)
    return rows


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

    print("model: every figure below is an estimate from small-signal runs of the extracted core")
    for item in LEFT_OUT:
        print(f"model: left out, {item}")

    curves, noise_rows = {}, {}
    for band in BANDS:
        probe_deck = folder / f"circuit_{band}.sp"
        probe_deck.write_text(setup.circuit(band, "circuit") + ".end\n")
        devices = mos_devices(probe_deck)
        core = [device for device in devices if device.path.startswith("xdut.xcore.")]
        source = f"xdut.xcore.s{band + 1}"
        tails = [d for d in core if source in (d.drain, d.source) and "tail" in d.gate]
        pairs = [d for d in core if source in (d.drain, d.source) and "tail" not in d.gate
                 and d.gate != d.drain]
        if not tails or len(pairs) != 2:
            raise MeasureError(f"core {band + 1}: {len(tails)} tail and {len(pairs)} pair devices")

        output = ngspice(folder, f"sweep_{band}", sweep_deck(setup, band, tails))
        tank = Tank(folder, band, output, inductance(root, band), array_sizes(netlist, band))
        tail_a = sum(abs(tank.op[f"@m.{d.path}.m{d.model}[id]"]) for d in tails)
        headroom = tank.op["v(vddm)"] - tank.op[f"v({source})"]
        figure(f"{BANDS[band]}_tail_ma", tail_a, 1e3, 3)

        # TUNING CURVE
        curve = []
        for vt in CURVE_VTUNE:
            frequency, amplitude, resistance, capacitance = tank.solve(vt, tail_a, headroom)
            curve.append((vt, frequency, tank.small_signal_hz(vt), amplitude, resistance,
                          capacitance))
        curves[band] = curve
        for vt in VTUNE:
            row = next(item for item in curve if abs(item[0] - vt) < 1e-9)
            name = f"model_{BANDS[band]}_{vt:.1f}".replace(".", "v")
            figure(f"{name}_f_ghz", row[1], 1e-9, 5)
            figure(f"{name}_amp_mvpd", row[3], 1e3, 1)
            figure(f"{name}_rp_ohm", row[4], 1.0, 1)

        noise_rows[band] = carrier_noise(setup, tank, band, curve, tails, pairs, tail_a,
                                         headroom, temp_k)

    # AGREEMENT WITH THE TRANSISTORS
    ngspice(folder, "tune", tune_deck(setup))
    errors = []
    for band in BANDS:
        model_f = [next(item[1] for item in curves[band] if abs(item[0] - vt) < 1e-9) for vt in VTUNE]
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
            for vt, frequency, small, amplitude, resistance, capacitance, measured in curve:
                out.writerow([BANDS[band], f"{vt:.3f}", f"{frequency / 1e9:.6f}",
                              f"{small / 1e9:.6f}", f"{amplitude:.4f}", f"{resistance:.2f}",
                              f"{capacitance * 1e12:.5f}",
                              "" if measured is None else f"{measured / 1e9:.6f}"])
    for band, rows in noise_rows.items():
        tag = CARRIERS[band][0]
        nodes = list(rows[0][2])
        with (folder / f"model_noise_{tag}.csv").open("w", newline="") as handle:
            out = csv.writer(handle)
            out.writerow(["offset_hz", "leeson_dbc", *(f"fm_{node}_dbc" for node in nodes),
                          "fm_tail_dbc", "total_dbc"])
            for offset, leeson, gates, tail_term, total in rows:
                out.writerow([f"{offset:.6g}", f"{leeson:.3f}",
                              *(f"{gates[node]:.3f}" for node in nodes),
                              "" if tail_term is None else f"{tail_term:.3f}", f"{total:.3f}"])


if __name__ == "__main__":
    run(main)
