#!/usr/bin/env python3
"""Write the made-up run folders that tests/test_plots.py plots (python3 make_cases.py)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
CURVE_VTUNE = np.round(np.arange(0.2, 1.6001, 0.05), 3)
BANDS = {0: "low", 1: "high"}
CORNERS = {"tt": 1.0, "ss_cold": 1.025, "ff_hot": 0.975}  # frequency scale of each corner
GATE_NODES = ("xvar1_gph", "xvar1_gnh", "xvar2_gph", "xvar2_gnh")
PAIR_GATES = ("gate_a", "gate_b")


def label(vtune):
    return f"{vtune:.1f}".replace(".", "v")


# TUNING CURVES

def frequency_ghz(band, vtune, scale):
    bottom, span = (2.27, 0.76) if band == 0 else (2.92, 0.52)
    return scale * (bottom + span / (1 + math.exp(-(vtune - 0.8) / 0.22)) - span * 0.05)


def swing_mvppd(band, vtune, scale):
    if band == 0:
        return (840 + 600 * (1 - math.exp(-(vtune - 0.2) / 0.35))) / scale
    return (1480 - 80 * math.sin(math.pi * vtune / 1.6)) / scale


def write_tune(values):
    for corner, scale in CORNERS.items():
        lines, slopes, swings = [], [], []
        for band, name in BANDS.items():
            freqs = [round(frequency_ghz(band, vt, scale), 5) for vt in VTUNE]
            for vt, freq in zip(VTUNE, freqs):
                out = round(swing_mvppd(band, vt, scale), 1)
                swings.append(out)
                lines += [f"tune_{name}_{label(vt)}_f_ghz = {freq:.5f}",
                          f"tune_{name}_{label(vt)}_out_mvppd = {out:.1f}",
                          f"tune_{name}_{label(vt)}_idd_ma = {9.03 if band == 0 else 5.36:.3f}"]
            slopes += [abs(b - a) / 0.2 for a, b in zip(freqs, freqs[1:])]
        kvco, vout = max(slopes), min(swings)
        lines += [f"kvco_max_ghz_v = {kvco:.4f}", f"vout_min_mvppd = {vout:.1f}",
                  "stress worst device: xdut.xcore.x59 vgd"]
        folder = HERE / "tune" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text("\n".join(lines) + "\n")
        values += [f"kvco,{corner},{kvco:.4f},GHz/V,schematic",
                   f"output_swing,{corner},{vout:.1f},mVppd,schematic"]


# START-UP

def write_startup():
    folder = HERE / "startup" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 20e-9 + 1e-15, 30e-12)
    enable_s = 1e-9
    lines = []
    for band, name in BANDS.items():
        for vt in (0.2, 1.6):
            freq = frequency_ghz(band, vt, 1.0) * 1e9
            final = swing_mvppd(band, vt, 1.0) * 1e-3
            tau = 1.1e-9 if band == 0 else 0.6e-9
            start = 0.06

            # Logistic growth from the enable edge, so t90 has a closed form
            after = np.clip(t - enable_s, 0, None)
            amplitude = final / (1 + (final / start - 1) * np.exp(-after / tau))
            amplitude = np.where(t < enable_s, 0.0, amplitude)
            tone = 0.25 * amplitude * np.sin(2 * math.pi * freq * after)
            columns = {
                "time": t,
                "vdd": np.full(t.shape, 1.8),
                "en": 1.8 * np.clip((t - enable_s) / 50e-12 + 0.5, 0, 1),
                "outp": 1.2 + tone,
                "outn": 1.2 - tone,
            }
            data = np.column_stack(list(columns.values()))
            np.savetxt(folder / f"startup_{band}_{vt:g}.txt", data, fmt="%.5e",
                       header=" ".join(columns), comments="")
            t90 = tau * math.log(9 * (final / start - 1))
            lines += [f"startup_{name}_{label(vt)}_t90_ns = {t90 * 1e9:.2f}",
                      f"startup_{name}_{label(vt)}_f_ghz = {freq * 1e-9:.4f}",
                      f"startup_{name}_{label(vt)}_out_mvppd = {final * 1e3:.1f}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


# MODEL

def write_model():
    for corner, scale in CORNERS.items():
        folder = HERE / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        rows = ["band,vtune_v,f_model_ghz,f_small_signal_ghz,amplitude_vpd,rp_ohm,c_pf,"
                "f_transistor_ghz"]
        for band, name in BANDS.items():
            for vt in CURVE_VTUNE:
                freq = frequency_ghz(band, vt, scale) * (1.004 - 0.006 * vt / 1.6)
                measured = ""
                if any(abs(vt - point) < 1e-9 for point in VTUNE):
                    measured = f"{frequency_ghz(band, vt, scale):.6f}"
                inductance = 1.4e-9 if band == 0 else 0.9e-9
                capacitance = 1 / (inductance * (2 * math.pi * freq * 1e9) ** 2)
                rows.append(f"{name},{vt:.3f},{freq:.6f},{freq * 1.012:.6f},"
                            f"{swing_mvppd(band, vt, scale) * 5e-4:.4f},{310 + 40 * vt:.2f},"
                            f"{capacitance * 1e12:.5f},{measured}")
        (folder / "model_curve.csv").write_text("\n".join(rows) + "\n")
        if corner == "tt":
            write_noise(folder, "2g5", 2.5e9, -111.5)
            write_noise(folder, "3g125", 3.125e9, -110.2)


def power_sum(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def write_noise(folder, tag, carrier, white_1mhz):
    names = ["tail", *PAIR_GATES, *GATE_NODES]
    header = ["offset_hz", "white_dbc", *(f"fm_{name}_dbc" for name in names), "total_dbc"]
    rows = [",".join(header)]
    for offset in np.logspace(4, 7, 16):
        decades = math.log10(offset / 1e6)
        white = white_1mhz - 20 * decades
        tail = -100.0 - 28.4 * decades  # flicker, slope 0.84
        pair = [-129.0 - 28.4 * decades - 0.5 * k for k in range(len(PAIR_GATES))]
        gates = [-122.0 - 20 * decades + 10 * math.log10(1 / (1 + (offset / 36e3) ** 2))
                 + 10 * math.log10(1 + (1e6 / 36e3) ** 2) - 0.5 * k
                 for k in range(len(GATE_NODES))]
        terms = [tail, *pair, *gates]
        total = power_sum([white, *terms])
        rows.append(",".join([f"{offset:.6g}", f"{white:.3f}", *(f"{g:.3f}" for g in terms),
                              f"{total:.3f}"]))
    (folder / f"model_noise_{tag}.csv").write_text("\n".join(rows) + "\n")


def main():
    values = ["row,where,value,unit,netlist"]
    write_tune(values)
    (HERE / "values.csv").write_text("\n".join(values) + "\n")
    write_startup()
    write_model()


if __name__ == "__main__":
    main()
