import sys

import numpy as np

from edevo import bands
from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import (FOLLOW_TOLERANCE, MIN_CYCLES, NoTone, kvco_max, overlap_pct,
                           peak_to_peak, rising_crossings, swing, tone, worst)
from edevo.netlist import mos_devices, peak_stress
from edevo.wave import MeasureError, label, point_file, read_run, run_folder

VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
COLUMNS = ("time", "outp", "outn", "idd_ma", "xdut.t1p", "xdut.t1n", "xdut.t2p", "xdut.t2n",
           "vtune")
STRESSED = ("xdut.xcore.", "xdut.xbuf.")
GATES = ("xdut.xcore.g2p", "xdut.xcore.g2n")  # core 2's gates, inside the coupling network
DRIVING_TANK = {0: ("xdut.t1p", "xdut.t1n"), 1: ("xdut.t2p", "xdut.t2n")}
SAMPLES_PER_CYCLE = 64

# Long runs, one per band, at the points that drift most with the start holds in place
SETTLE_POINTS = ((0, 0.6), (1, 0.6))
SETTLE_COLUMNS = ("time", "outp", "outn", "xdut.t1p", "xdut.t1n")
WINDOW_NS = (56.0, 70.0)  # stored window of every tuning point
SETTLE_MIN_NS = 300.0
EDGE_NS = 0.05  # a stored record may begin or end a few steps off its nominal time


# GATE DRIVE

def fundamental(t, v, first, last, cycles):
    """Complex amplitude of the tone that makes exactly cycles periods between first and last."""
    count = cycles * SAMPLES_PER_CYCLE
    grid = first + (last - first) * np.arange(count) / count
    phase = 2 * np.pi * cycles * (grid - first) / (last - first)
    return 2 * np.mean(np.interp(grid, t, v) * np.exp(-1j * phase))


def gate_drive(t, gate_p, gate_n, tank_p, tank_n):
    """Fundamental of the differential gate swing over that of the tank that drives it.

    Both are taken over the same whole cycles of the tank, so the ratio does not depend on how
    many cycles the window holds, and harmonics of a clipped gate swing do not count.
    """
    t = np.asarray(t, dtype=np.float64)
    gate = np.asarray(gate_p) - np.asarray(gate_n)
    tank = np.asarray(tank_p) - np.asarray(tank_n)
    _, times = rising_crossings(t, tank)
    cycles = len(times) - 1
    if cycles < MIN_CYCLES:
        raise NoTone(f"{max(cycles, 0)} whole tank cycles, at least {MIN_CYCLES} needed")
    first, last = times[0], times[-1]
    tank_amplitude = abs(fundamental(t, tank, first, last, cycles))
    if tank_amplitude == 0:
        raise NoTone("the tank has no fundamental")
    return float(abs(fundamental(t, gate, first, last, cycles)) / tank_amplitude)


def point_gate_drive(path, band, wave):
    """Gate drive of one point; None, with the reason on stderr, without a steady tank tone.

    The band's frequency window is not applied, so a tone that runs outside it still gets a ratio.
    """
    missing = [name for name in GATES if name not in wave]
    if missing:
        print(f"{path.name}: no {', '.join(missing)} in the record, so no gate drive",
              file=sys.stderr)
        return None
    t = wave["time"]
    tank_p, tank_n = (wave[name] for name in DRIVING_TANK[band])
    if swing(t, tank_p, tank_n, t[0]) is None:
        print(f"{path.name}: the driving tank has no steady tone, so no gate drive",
              file=sys.stderr)
        return None
    return gate_drive(t, wave[GATES[0]], wave[GATES[1]], tank_p, tank_n)


def measure_point(path, band, vtune, devices):
    wave = read_run(path, COLUMNS)
    t = wave["time"]
    start = t[0]
    window = bands.window(band, vtune)
    result = {"stress": peak_stress(devices, wave), "simulated_ns": t[-1] * 1e9}
    result["idd_ma"] = float(np.trapezoid(wave["idd_ma"], t) / (t[-1] - t[0]))
    result["vtune_ripple"] = peak_to_peak(t, wave["vtune"])

    vout = swing(t, wave["outp"], wave["outn"], start, window_hz=window)
    tank1 = swing(t, wave["xdut.t1p"], wave["xdut.t1n"], start, window_hz=window)
    tank2 = swing(t, wave["xdut.t2p"], wave["xdut.t2n"], start, window_hz=window)
    result.update(vout=vout, tank1=tank1, tank2=tank2, freq=None, common_mode=None)
    result["gate_drive"] = point_gate_drive(path, band, wave)
    if vout is None:
        print(f"{path.name}: no steady output tone in {window[0] / 1e9:.2f} to "
              f"{window[1] / 1e9:.2f} GHz", file=sys.stderr)
        return result

    out = tone(t, wave["outp"], wave["outn"], start)
    result["common_mode"] = out.common_mode
    if band == 0:
        if tank1 is None:
            print(f"{path.name}: tank 1 has no steady tone in the low band", file=sys.stderr)
            result["vout"] = None
            return result
        core1 = tone(t, wave["xdut.t1p"], wave["xdut.t1n"], start)
        if abs(out.freq_hz / core1.freq_hz - 1) > FOLLOW_TOLERANCE:
            print(f"{path.name}: output at {out.freq_hz / 1e9:.4f} GHz does not follow tank 1 at "
                  f"{core1.freq_hz / 1e9:.4f} GHz", file=sys.stderr)
            result["vout"] = None
            return result
    result["freq"] = out.freq_hz
    return result


def drift(wave, window_ns=WINDOW_NS, min_ns=SETTLE_MIN_NS):
    """(frequency drift, swing drift) in percent from the window to the end of a long record.

    The end window is as long as the first and closes the record. Both drifts are signed, so a
    tone that falls in frequency after the window gives a negative figure.
    """
    t = wave["time"]
    start, stop = (value * 1e-9 for value in window_ns)
    if t[0] > start + EDGE_NS * 1e-9 or t[-1] < stop - EDGE_NS * 1e-9:
        raise MeasureError(f"record covers {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns, "
                           f"not the window {window_ns[0]:g} to {window_ns[1]:g} ns")
    if t[-1] * 1e9 < min_ns - EDGE_NS:
        raise MeasureError(f"record ends at {t[-1] * 1e9:.1f} ns, a long run needs {min_ns:g} ns")

    early = tone(t, wave["outp"], wave["outn"], start, stop)
    late = tone(t, wave["outp"], wave["outn"], t[-1] - (stop - start))
    return 100 * (late.freq_hz / early.freq_hz - 1), 100 * (late.vppd / early.vppd - 1)


def measure_settle(path, band, vtune):
    """Drifts of one long run; they are None, with the reason on stderr, when its final tone is
    not the band's."""
    wave = read_run(path, SETTLE_COLUMNS)
    t = wave["time"]
    result = {"freq_pct": None, "swing_pct": None, "end_hz": None, "simulated_ns": t[-1] * 1e9}
    freq_pct, swing_pct = drift(wave)

    last = t[-1] - (WINDOW_NS[1] - WINDOW_NS[0]) * 1e-9
    end = tone(t, wave["outp"], wave["outn"], last)
    low, high = bands.window(band, vtune)
    if not low <= end.freq_hz <= high:
        print(f"{path.name}: final output at {end.freq_hz / 1e9:.4f} GHz, outside "
              f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz", file=sys.stderr)
        return result
    if band == 0:
        tank1 = tone(t, wave["xdut.t1p"], wave["xdut.t1n"], last)
        if abs(end.freq_hz / tank1.freq_hz - 1) > FOLLOW_TOLERANCE:
            print(f"{path.name}: output at {end.freq_hz / 1e9:.4f} GHz does not follow tank 1 at "
                  f"{tank1.freq_hz / 1e9:.4f} GHz", file=sys.stderr)
            return result
    result.update(freq_pct=freq_pct, swing_pct=swing_pct, end_hz=end.freq_hz)
    return result


def main(argv):
    folder = run_folder(argv)
    devices = [device for device in mos_devices(folder / "run.sp") if device.path.startswith(STRESSED)]

    points = {(band, vtune): measure_point(point_file(folder, "tune", band, vtune), band, vtune,
                                           devices)
              for band in bands.NAMES for vtune in VTUNE}
    settled = {(band, vtune): measure_settle(point_file(folder, "settle", band, vtune), band, vtune)
               for band, vtune in SETTLE_POINTS}

    # EACH POINT
    for (band, vtune), point in sorted(points.items()):
        name = f"tune_{bands.NAMES[band]}_{label(vtune)}"
        figure(f"{name}_f_ghz", point["freq"], 1e-9, 5)
        figure(f"{name}_out_mvppd", point["vout"], 1e3, 1)
        figure(f"{name}_tank1_mvppd", point["tank1"], 1e3, 1)
        figure(f"{name}_tank2_mvppd", point["tank2"], 1e3, 1)
        figure(f"{name}_idd_ma", point["idd_ma"], 1.0, 3)
        figure(f"{name}_stress_v", point["stress"][0], 1.0, 3)
        figure(f"{name}_vtune_ripple_mv", point["vtune_ripple"], 1e3, 2)
        figure(f"{name}_gate_drive", point["gate_drive"], 1.0, 3)

    # BANDS
    low = [points[0, vtune]["freq"] for vtune in VTUNE]
    high = [points[1, vtune]["freq"] for vtune in VTUNE]
    f_low = worst(low, pick=min)
    f_high = worst(high, pick=max)
    low_top = worst(low, pick=max)
    high_bottom = worst(high, pick=min)
    figure("f_low_ghz", f_low, 1e-9, 5)
    figure("f_high_ghz", f_high, 1e-9, 5)
    if low_top is not None and high_bottom is not None:
        figure("overlap_pct", overlap_pct(low_top, high_bottom), 1.0, 3)
    slopes = [kvco_max(VTUNE, low), kvco_max(VTUNE, high)]
    figure("kvco_max_ghz_v", worst(slopes, pick=max), 1.0, 4)

    # GATE DRIVE OF CORE 2
    for band, name in bands.NAMES.items():
        ratios = [points[band, vtune]["gate_drive"] for vtune in VTUNE]
        figure(f"gate_drive_min_{name}", worst(ratios, pick=min), 1.0, 3)

    # OUTPUT, CURRENT AND STRESS
    figure("vout_min_mvppd", worst([point["vout"] for point in points.values()], pick=min), 1e3, 1)
    figure("out_cm_min_v", worst([point["common_mode"] for point in points.values()], pick=min),
           1.0, 4)
    figure("idd_max_ma", worst([point["idd_ma"] for point in points.values()], pick=max), 1.0, 3)
    peak, device, pair = max(point["stress"] for point in points.values())
    print(f"stress worst device: {device} {pair}")
    figure("stress_max_v", peak, 1.0, 4)
    figure("vtune_ripple_max_mv", worst([point["vtune_ripple"] for point in points.values()],
                                        pick=max), 1e3, 2)

    # DRIFT OF THE LONG RUNS
    for (band, vtune), point in sorted(settled.items()):
        name = f"settle_{bands.NAMES[band]}"
        figure(f"{name}_f_ghz", point["end_hz"], 1e-9, 5)
        figure(f"{name}_drift_pct", point["freq_pct"], 1.0, 4)
        figure(f"{name}_swing_drift_pct", point["swing_pct"], 1.0, 3)
    drifts = [None if point["freq_pct"] is None else abs(point["freq_pct"])
              for point in settled.values()]
    figure("settle_drift_max_pct", worst(drifts, pick=max), 1.0, 4)

    # The unsaved start of each transient counts, so a record's length is its last time.
    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        simulated_ns = sum(point["simulated_ns"] for point in [*points.values(), *settled.values()])
        figure("tune_run_s_per_ns", elapsed / simulated_ns, 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
