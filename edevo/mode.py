import sys

import numpy as np

from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import settle, worst
from edevo.wave import MeasureError, edges, logic_level, read_run, run_folder

COLUMNS = ("time", "vdd", "vtune", "en", "band", "outp", "outn", "xdut.t1p", "xdut.t1n", "idd_ua")
FREQ_TOL = 0.01
OFF_NS = 50.0  # averaging window for the current with en low, at the end of the record


def logic_edges(wave, name, level, start_high, count):
    values = wave[name]
    if (values[0] >= level) != start_high:
        state = "high" if start_high else "low"
        raise MeasureError(f"{name} must start {state}")
    found = edges(wave["time"], values, level)
    senses = [sense for _, sense in found]
    expected = [(-1 if start_high else 1) * (-1) ** k for k in range(count)]
    if senses != expected:
        raise MeasureError(f"{name} has edges {senses}, expected {expected}")
    return [time for time, _ in found]


def main(argv):
    folder = run_folder(argv)
    wave = read_run(folder / "mode.txt", COLUMNS)
    t = wave["time"]
    level = logic_level(wave)
    vtune = float(np.median(wave["vtune"]))

    # EVENTS
    en_on, en_off = logic_edges(wave, "en", level, start_high=False, count=2)
    band_low, band_high = logic_edges(wave, "band", level, start_high=True, count=2)
    if not en_on < band_low < band_high < en_off:
        raise MeasureError("events out of order: en must rise, band fall and rise, then en fall")
    events = [
        ("en_on", en_on, band_low, 1),
        ("band_low", band_low, band_high, 0),
        ("band_high", band_high, en_off, 1),
    ]

    # SETTLING AFTER EACH EVENT
    settled = []
    for label, start, stop, band in events:
        name = f"mode_{label}"
        seconds, final = settle(wave, start, stop, band, vtune, name, freq_tol=FREQ_TOL)
        settled.append(seconds)
        if seconds is not None:
            figure(f"{name}_settle_ns", seconds, 1e9, 2)
            figure(f"{name}_f_ghz", final.freq_hz, 1e-9, 4)
            figure(f"{name}_out_mvppd", final.vppd, 1e3, 1)
    figure("settle_ns", worst(settled, pick=max), 1e9, 2)

    # CURRENT WITH EN LOW
    window_start = t[-1] - OFF_NS * 1e-9
    if window_start < en_off + OFF_NS * 1e-9:
        raise MeasureError(f"record ends {(t[-1] - en_off) * 1e9:.1f} ns after en falls, "
                           f"{2 * OFF_NS:.0f} ns needed")
    inside = t >= window_start
    off_ua = float(np.trapezoid(wave["idd_ua"][inside], t[inside]) / (t[-1] - t[inside][0]))
    residue = wave["outp"][inside] - wave["outn"][inside]
    figure("off_ua", off_ua, 1.0, 2)
    figure("mode_off_out_mvppd", float(np.ptp(residue)), 1e3, 2)
    if off_ua > 20.0:
        print(f"mode: {off_ua:.2f} uA from the macro's supply with en low", file=sys.stderr)

    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        figure("mode_cpu_s_per_ns", elapsed / (t[-1] * 1e9), 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
