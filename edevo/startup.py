import os
import sys
from pathlib import Path

import numpy as np

from edevo import bands
from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import NoTone, settle_time, tone, worst
from edevo.wave import MeasureError, read_wave

POINTS = [(band, vtune) for band in (0, 1) for vtune in (0.2, 1.6)]
COLUMNS = ("time", "vdd", "en", "outp", "outn", "xdut.t1p", "xdut.t1n")
TAIL_NS = 20.0
FOLLOW_TOLERANCE = 2e-3  # output must track tank 1 in the low band


# RUN FOLDER, FILES AND FIGURES

def run_folder(argv):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} not found (set SIGNOFF_DIR)")
    return folder


def point_file(folder, stem, band, vtune):
    # ngspice names the files after its own print of the loop value.
    for text in (f"{vtune:g}", f"{vtune:.1f}"):
        path = folder / f"{stem}_{band}_{text}.txt"
        if path.is_file():
            return path
    raise MeasureError(f"{folder}: no waveform for band {band} at vtune {vtune} V")


def read_run(path, columns=COLUMNS):
    return read_wave(path, required=columns, repeated_scale=True)


def label(vtune):
    return f"{vtune:.1f}".replace(".", "v")


# LOGIC EDGES

def edges(t, v, level):
    """(time, +1 rising or -1 falling) of each crossing of level, interpolated between samples."""
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = v[index], v[index + 1]
    times = t[index] + (level - before) * (t[index + 1] - t[index]) / (after - before)
    return [(float(time), 1 if above[k + 1] else -1) for k, time in zip(index, times)]


def logic_level(wave):
    supply = float(np.median(wave["vdd"]))
    if supply < 1.0:
        raise MeasureError(f"bench supply reads {supply:.3f} V, no logic level")
    return 0.5 * supply


# SETTLING

def final_tone(t, vp, vn):
    try:
        return tone(t, vp, vn, t[-1] - TAIL_NS * 1e-9)
    except NoTone:
        return None


def settle(wave, t_event, t_stop, band, vtune, name, freq_tol=None):
    """Seconds from t_event until the output settles in the band's window, or None with the reason on stderr.

    Only the record up to t_stop is used. In the low band the final output must also run at
    tank 1's frequency, so that core 2 oscillating alone is not taken for the low band.
    """
    t = wave["time"]
    inside = t <= t_stop
    t = t[inside]
    vp, vn = wave["outp"][inside], wave["outn"][inside]
    allowed = bands.window(band, vtune)

    seconds = settle_time(t, vp, vn, t_event, allowed, tail_ns=TAIL_NS, freq_tol=freq_tol)
    final = final_tone(t, vp, vn)
    if seconds is None:
        found = "no tone" if final is None else \
            f"{final.freq_hz / 1e9:.4f} GHz at {final.vppd * 1e3:.1f} mVppd"
        print(f"{name}: final output {found}, not a steady tone of at least 400 mVppd in "
              f"{allowed[0] / 1e9:.3f} to {allowed[1] / 1e9:.3f} GHz", file=sys.stderr)
        return None, final

    if band == 0:
        tank1 = final_tone(t, wave["xdut.t1p"][inside], wave["xdut.t1n"][inside])
        if tank1 is None or abs(final.freq_hz / tank1.freq_hz - 1) > FOLLOW_TOLERANCE:
            found = "no tone" if tank1 is None else f"{tank1.freq_hz / 1e9:.4f} GHz"
            print(f"{name}: output at {final.freq_hz / 1e9:.4f} GHz does not follow tank 1 "
                  f"({found})", file=sys.stderr)
            return None, final
    return seconds, final


# START-UP POINTS

def enable_edge(wave):
    t, en = wave["time"], wave["en"]
    level = logic_level(wave)
    if en[0] >= level:
        raise MeasureError("en is high at the start of the record, no enable edge to time from")
    found = edges(t, en, level)
    if [sense for _, sense in found] != [1]:
        raise MeasureError(f"en crosses {level:.2f} V {len(found)} times, one rising edge expected")
    return found[0][0]


def main(argv):
    folder = run_folder(argv)
    t90 = {}
    simulated_ns = 0.0
    for band, vtune in POINTS:
        path = point_file(folder, "startup", band, vtune)
        wave = read_run(path)
        simulated_ns += wave["time"][-1] * 1e9
        name = f"startup_{bands.NAMES[band]}_{label(vtune)}"

        t_event = enable_edge(wave)
        seconds, final = settle(wave, t_event, wave["time"][-1], band, vtune, name)
        t90[band, vtune] = seconds
        if seconds is not None:
            figure(f"{name}_t90_ns", seconds, 1e9, 2)
            figure(f"{name}_f_ghz", final.freq_hz, 1e-9, 4)
            figure(f"{name}_out_mvppd", final.vppd, 1e3, 1)

    # WORST OF THE FOUR
    figure("t90_ns", worst(t90.values(), pick=max), 1e9, 2)

    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        figure("startup_cpu_s_per_ns", elapsed / simulated_ns, 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
