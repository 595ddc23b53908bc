import math

import numpy as np

from edevo.wave import MeasureError, finite_number

NAMES = {0: "low", 1: "high"}

# Typical frequencies in GHz, extracted core, from the tune bench at tt
VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
TYPICAL_GHZ = {
    0: (2.272, 2.365, 2.512, 2.692, 2.844, 2.951, 3.011, 3.029),
    1: (2.920, 2.982, 3.076, 3.189, 3.289, 3.361, 3.409, 3.434),
}

# Mid-range frequencies move by up to 10% over the corners, more than half the gap between the
# bands, so no symmetric tolerance both covers the corners and keeps the bands apart. The windows
# therefore meet at the geometric mean of the two bands' typical frequencies, and the tolerance
# sets only their outer edges.
TOLERANCE = 0.12


def typical_hz(band, vtune):
    """Typical frequency of a band at a tuning voltage, interpolated linearly, in Hz."""
    if band not in TYPICAL_GHZ:
        raise MeasureError(f"band {band!r} is not 0 (low) or 1 (high)")
    vtune = finite_number(vtune, "tuning voltage")
    if not VTUNE[0] <= vtune <= VTUNE[-1]:
        raise MeasureError(f"tuning voltage {vtune} V is outside {VTUNE[0]} to {VTUNE[-1]} V")
    return float(np.interp(vtune, VTUNE, TYPICAL_GHZ[band])) * 1e9


def window(band, vtune):
    """(lowest, highest) frequency in Hz that a run of this band at this tuning voltage may show."""
    low, high = typical_hz(0, vtune), typical_hz(1, vtune)
    boundary = math.sqrt(low * high)
    if band == 0:
        return low * (1 - TOLERANCE), boundary
    return boundary, high * (1 + TOLERANCE)
