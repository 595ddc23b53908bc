import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a set of figures cannot be measured."""


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wave(path, required=(), min_samples=16, repeated_scale=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from lower-case vector name to a float array. ngspice writes
    vector names in lower case, so required names are compared in lower case too.
    With repeated_scale, a second time column is accepted when it equals the first:
    ngspice's wrdata of all vectors writes the scale again among them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file not found")

    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: waveform file is empty")

    # HEADER
    header_line, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(
            f"{path}: line {header_line} is not a header of vector names "
            "(write the file with 'set wr_vecnames')"
        )
    names = [name.lower() for name in names]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated_scale and repeated == ["time"] and names.count("time") == 2:
        repeated = []
    if repeated:
        raise MeasureError(f"{path}: vector names repeated in header: {', '.join(repeated)}")

    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise MeasureError(
            f"{path}: required column missing: {', '.join(missing)} "
            f"(header has {', '.join(names)})"
        )

    # ROWS
    rows = numbered[1:]
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(tokens)} values, header has {len(names)} columns "
                "(file truncated or garbled)"
            )
    if len(rows) < min_samples:
        raise MeasureError(f"{path}: {len(rows)} samples, at least {min_samples} needed")

    try:
        data = np.array([tokens for _, tokens in rows], dtype=np.float64)
    except ValueError:
        for number, tokens in rows:
            for token in tokens:
                if not _is_number(token):
                    raise MeasureError(f"{path}: line {number}: non-numeric value '{token}'")
        raise

    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(
            f"{path}: line {rows[row][0]}: value {rows[row][1][column]} in {names[column]} "
            "is not finite"
        )

    # REPEATED SCALE
    if names.count("time") == 2:
        first, second = [column for column, name in enumerate(names) if name == "time"]
        if not np.array_equal(data[:, first], data[:, second]):
            raise MeasureError(f"{path}: the two time columns differ")
        data = np.delete(data, second, axis=1)
        names = names[:second] + names[second + 1:]

    # TIME ORDER
    if "time" in names:
        time = data[:, names.index("time")]
        step = np.diff(time)
        if (step <= 0).any():
            row = int(np.argmax(step <= 0)) + 1
            raise MeasureError(
                f"{path}: line {rows[row][0]}: time {time[row]:.6e} does not increase "
                f"(previous {time[row - 1]:.6e})"
            )

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def check_trace(t, *signals, min_samples=2):
    """Return float arrays of t and signals, or raise MeasureError when they cannot be measured."""
    t = np.asarray(t, dtype=np.float64)
    arrays = [np.asarray(signal, dtype=np.float64) for signal in signals]
    if t.ndim != 1 or any(array.shape != t.shape for array in arrays):
        raise MeasureError("time and signals must be one-dimensional arrays of equal length")
    if t.size < min_samples:
        raise MeasureError(f"{t.size} samples, at least {min_samples} needed")
    if not all(np.isfinite(array).all() for array in [t, *arrays]):
        raise MeasureError("time or signal holds a value that is not finite")
    if (np.diff(t) <= 0).any():
        raise MeasureError("time does not increase strictly")
    return (t, *arrays)


def finite_number(value, what):
    """Return value as a float, or raise MeasureError naming what it is."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


# RUN FOLDERS

def run_folder(argv, must_exist=True):
    """Folder of one bench run: the first argument, else SIGNOFF_DIR."""
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if must_exist and not folder.is_dir():
        raise MeasureError(f"run folder {folder} not found (set SIGNOFF_DIR)")
    return folder


def point_file(folder, stem, band, vtune, spellings=("g", ".1f")):
    """Waveform file {stem}_{band}_{vtune}.txt of one point, trying each spelling in turn."""
    # ngspice names the files after its own print of the loop value.
    for spelling in spellings:
        path = folder / f"{stem}_{band}_{vtune:{spelling}}.txt"
        if path.is_file():
            return path
    shown = f"{vtune:{spellings[-1]}}"
    raise MeasureError(f"{folder}: no waveform for band {band} at vtune {shown} V")


def read_run(path, columns):
    """Read a transient file written with 'wrdata ... all', which repeats the time column."""
    return read_wave(path, required=columns, repeated_scale=True)


def label(vtune, decimals=1):
    return f"{vtune:.{decimals}f}".replace(".", "v")


# LOGIC LEVELS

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
