#!/usr/bin/env python3
"""Draw the datasheet plots of a signoff run of signoff/vco.toml as small PNG files."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parent.parent

# The script is run by path, which puts scripts/ and not the root on the module path.
sys.path.insert(0, str(ROOT))

from edevo.cli import run
from edevo.measure import envelope
from edevo.startup import POINTS, enable_edge
from edevo.wave import MeasureError, finite_number, label, read_run

VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
BANDS = ("low", "high")
CARRIERS = (("2g5", "2.5 GHz, low band"), ("3g125", "3.125 GHz, high band"))
TRANSISTORS = "extracted core, signoff run"
MODEL = "model estimate"
MARKERS = {"low": "o", "high": "s"}
STYLES = {"low": "-", "high": "--"}
CURVE_HEADER = ["band", "vtune_v", "f_model_ghz", "f_small_signal_ghz", "amplitude_vpd", "rp_ohm",
                "c_pf", "f_transistor_ghz"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SIZE_IN = (6.4, 4.2)
OUTSIDE = dict(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1), borderaxespad=0)
DPI = 100


# INPUTS

def need_file(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    return path


def read_figures(path):
    figures = {}
    for line in need_file(path).read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found[1]] = finite_number(found[2], f"{path}: {found[1]}")
    return figures


def get(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    return figures[name]


def check_row(values, row, corner, found, tolerance, path):
    # A mismatch means the tune logs and values.csv come from different runs.
    if (row, corner) not in values:
        raise MeasureError(f"{path}: no value of row {row} at {corner}")
    if abs(values[row, corner] - found) > tolerance:
        raise MeasureError(f"{path}: row {row} at {corner} is {values[row, corner]:g}, but the "
                           f"tune points give {found:g}, so the files are from different runs")


def read_limits(path):
    with need_file(path).open("rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    specs = {spec["name"]: spec for spec in limits.get("spec", [])}
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners, specs


def limit(specs, name, key, path):
    if key not in specs.get(name, {}):
        raise MeasureError(f"{path}: row {name} has no {key} limit")
    return float(specs[name][key])


def read_values(path):
    with need_file(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: unexpected header {reader.fieldnames}")
        values = {}
        for record in reader:
            if record["value"]:
                values[record["row"], record["where"]] = finite_number(
                    record["value"], f"{path}: {record['row']} at {record['where']}")
    return values


def tune_points(runs, corner):
    path = runs / "tune" / corner / "post.log"
    figures = read_figures(path)
    points = {}
    for band in BANDS:
        names = [f"tune_{band}_{label(vt)}" for vt in VTUNE]
        points[band] = (np.array([get(figures, f"{name}_f_ghz", path) for name in names]),
                        np.array([get(figures, f"{name}_out_mvppd", path) for name in names]))
    return points


def read_curve(path):
    curves = {band: ([], []) for band in BANDS}
    with need_file(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != CURVE_HEADER:
            raise MeasureError(f"{path}: header is {reader.fieldnames}, expected {CURVE_HEADER}")
        for number, record in enumerate(reader, 2):
            if record["band"] not in curves:
                raise MeasureError(f"{path}: line {number}: band {record['band']!r}")
            vtune, freq = curves[record["band"]]
            vtune.append(finite_number(record["vtune_v"], f"{path}: line {number} vtune_v"))
            freq.append(finite_number(record["f_model_ghz"], f"{path}: line {number} f_model_ghz"))
    for band, (vtune, _) in curves.items():
        if len(vtune) < 2:
            raise MeasureError(f"{path}: fewer than two points in the {band} band")
    return curves


def read_noise(path):
    """Offsets, white term, tail FM, pair gates' FM, varactor gates' FM and total, in dBc/Hz."""
    with need_file(path).open(newline="") as handle:
        rows = list(csv.reader(handle))
    header = rows[0] if rows else []
    pair = [column for column, name in enumerate(header) if name.startswith("fm_gate_")]
    varactors = [column for column, name in enumerate(header) if name.startswith("fm_xvar")]
    if header[:3] != ["offset_hz", "white_dbc", "fm_tail_dbc"] or header[-1] != "total_dbc" \
            or len(pair) + len(varactors) != len(header) - 4:
        raise MeasureError(f"{path}: unexpected header {header}")
    if not pair or not varactors:
        raise MeasureError(f"{path}: no pair gate or no varactor gate FM columns")
    if len(rows) < 3 or any(len(row) != len(header) for row in rows[1:]):
        raise MeasureError(f"{path}: too few rows, or a row of the wrong length")
    table = np.array([[finite_number(value, f"{path}: line {number} {name}")
                       for name, value in zip(header, row)]
                      for number, row in enumerate(rows[1:], 2)])

    def power_sum(columns):
        return 10 * np.log10(np.sum(10 ** (table[:, columns] / 10), axis=1))

    return (table[:, 0], table[:, 1], table[:, 2], power_sum(pair), power_sum(varactors),
            table[:, -1])


# DRAWING

def new_plot(title, source, columns=1):
    fig, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, sharey=True, squeeze=False)
    fig.suptitle(title, fontsize=10)
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.35")
    for ax in axes[0]:
        ax.grid(True, color="0.9")
        ax.tick_params(labelsize=8)
    return fig, axes[0]


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def colors(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def plot_frequency(points, curves, specs, limits_path, out):
    corners = list(points)
    color = colors(corners)
    source = TRANSISTORS if curves is None else f"markers: {TRANSISTORS}   lines: {MODEL}"
    fig, (ax,) = new_plot("Frequency against tuning voltage", source)
    for corner in corners:
        for band in BANDS:
            ax.plot(VTUNE, points[corner][band][0], MARKERS[band], color=color[corner], ms=4,
                    label=f"{corner} {band}")
            if curves is not None:
                ax.plot(*curves[corner][band], "-", color=color[corner], lw=1)
    for name, key, text in (("band_low_edge", "max", "band edge limits"),
                            ("band_high_edge", "min", None)):
        ax.axhline(limit(specs, name, key, limits_path), color="0.5", ls=":", lw=1, label=text)
    handles, labels = ax.get_legend_handles_labels()
    if curves is not None:
        handles.append(Line2D([], [], color="k", lw=1))
        labels.append(MODEL)
    ax.legend(handles, labels, **OUTSIDE)
    ax.set_xlabel("vtune (V)", fontsize=9)
    ax.set_ylabel("frequency (GHz)", fontsize=9)
    save(fig, out / "frequency.png")


def plot_kvco(points, values, specs, limits_path, values_path, out):
    color = colors(points)
    middle = 0.5 * (np.array(VTUNE[:-1]) + np.array(VTUNE[1:]))
    fig, (ax,) = new_plot("Kvco between adjacent tuning points", TRANSISTORS)
    for corner, bands in points.items():
        slopes = {band: np.diff(bands[band][0]) / np.diff(VTUNE) for band in BANDS}
        worst = max(np.max(np.abs(slope)) for slope in slopes.values())
        check_row(values, "kvco", corner, worst, 1e-3, values_path)
        for band in BANDS:
            ax.plot(middle, slopes[band], STYLES[band], marker=MARKERS[band], ms=3,
                    color=color[corner], lw=1, label=f"{corner} {band}")
    kvco_max = limit(specs, "kvco", "max", limits_path)
    ax.axhline(kvco_max, color="red", ls="--", lw=1, label=f"limit {kvco_max:g} GHz/V")
    ax.set_ylim(0, 1.15 * kvco_max)
    ax.legend(**OUTSIDE)
    ax.set_xlabel("vtune (V)", fontsize=9)
    ax.set_ylabel("Kvco (GHz/V)", fontsize=9)
    save(fig, out / "kvco.png")


def plot_swing(points, values, specs, limits_path, values_path, out):
    color = colors(points)
    fig, (ax,) = new_plot("Output swing against tuning voltage", TRANSISTORS)
    for corner, bands in points.items():
        check_row(values, "output_swing", corner, min(bands[band][1].min() for band in BANDS),
                  0.15, values_path)
        for band in BANDS:
            ax.plot(VTUNE, bands[band][1], STYLES[band], marker=MARKERS[band], ms=3,
                    color=color[corner], lw=1, label=f"{corner} {band}")
    swing_min = limit(specs, "output_swing", "min", limits_path)
    ax.axhline(swing_min, color="red", ls="--", lw=1, label=f"limit {swing_min:g} mVppd")
    ax.set_ylim(0, None)
    ax.legend(**OUTSIDE)
    ax.set_xlabel("vtune (V)", fontsize=9)
    ax.set_ylabel("output (mVppd)", fontsize=9)
    save(fig, out / "swing.png")


def plot_phase_noise(runs, specs, limits_path, out):
    fig, axes = new_plot("Phase noise at tt", MODEL, columns=2)
    for ax, (tag, title) in zip(axes, CARRIERS):
        path = runs / "model" / "tt" / f"model_noise_{tag}.csv"
        offset, white, tail, pair, varactors, total = read_noise(path)
        ax.semilogx(offset, total, "k-", lw=1.6, label="total")
        ax.semilogx(offset, white, "-", lw=1, label="Leeson, white")
        ax.semilogx(offset, tail, "-", lw=1, label="tail current FM")
        ax.semilogx(offset, pair, "-", lw=1, label="pair gates FM")
        ax.semilogx(offset, varactors, "-", lw=1, label="varactor gates FM")
        level = limit(specs, f"phase_noise_{tag}", "max", limits_path)
        ax.plot(1e6, level, "rv", ms=7, label=f"limit {level:g} dBc/Hz at 1 MHz")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("offset (Hz)", fontsize=9)
        ax.legend(fontsize=6.5, loc="upper right")
    axes[0].set_ylabel("L(f) (dBc/Hz)", fontsize=9)
    save(fig, out / "phase_noise.png")


def plot_startup(runs, out):
    folder = runs / "startup" / "tt"
    log = folder / "post.log"
    figures = read_figures(log)
    fig, (ax,) = new_plot("Start-up envelope at tt", TRANSISTORS)
    for index, (band, vtune) in enumerate(POINTS):
        name = f"startup_{BANDS[band]}_{label(vtune)}"
        wave = read_run(folder / f"startup_{band}_{vtune:g}.txt",
                        ("time", "vdd", "en", "outp", "outn"))
        enabled = enable_edge(wave)
        env = envelope(wave["time"], wave["outp"], wave["outn"], t_start=enabled)
        if env.time.size == 0:
            raise MeasureError(f"{folder}: no whole cycle after enable in band {band} at {vtune} V")
        ax.plot((env.time - enabled) * 1e9, env.vppd * 1e3, lw=1, color=f"C{index}",
                label=f"{BANDS[band]} band, vtune {vtune:g} V")
        t90 = get(figures, f"{name}_t90_ns", log)
        ax.plot(t90, 0.9 * get(figures, f"{name}_out_mvppd", log), "o", ms=4, color=f"C{index}")
    ax.plot([], [], "ko", ms=4, label="90% of final (t90)")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_xlabel("time from en (ns)", fontsize=9)
    ax.set_ylabel("output (mVppd)", fontsize=9)
    save(fig, out / "startup.png")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of a signoff run.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/vco/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/vco.limits.toml")
    parser.add_argument("--no-model", action="store_true",
                        help="leave out the model curves and the phase noise plot")
    args = parser.parse_args(argv)

    corners, specs = read_limits(args.limits)
    values_path = args.runs / "values.csv"
    values = read_values(values_path)
    points = {corner: tune_points(args.runs, corner) for corner in corners}
    curves = None
    if not args.no_model:
        curves = {corner: read_curve(args.runs / "model" / corner / "model_curve.csv")
                  for corner in corners}

    args.out.mkdir(parents=True, exist_ok=True)
    plot_frequency(points, curves, specs, args.limits, args.out)
    plot_kvco(points, values, specs, args.limits, values_path, args.out)
    plot_swing(points, values, specs, args.limits, values_path, args.out)
    if args.no_model:
        print("phase_noise.png not drawn (--no-model)")
    else:
        plot_phase_noise(args.runs, specs, args.limits, args.out)
    plot_startup(args.runs, args.out)
    return 0


if __name__ == "__main__":
    run(main)
