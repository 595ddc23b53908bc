import math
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
