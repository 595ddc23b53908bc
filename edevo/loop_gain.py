import numpy as np

from edevo import bands
from edevo.cli import figure, run
from edevo.wave import MeasureError, read_wave, run_folder

VTUNE = 0.2  # bottom of each band, where the tank loss is highest


def admittance(path):
    """Frequency in Hz and the differential admittance of a tank from an AC impedance file."""
    wave = read_wave(path, required=("f", "zr", "zi"))
    frequency = wave["f"]
    if (np.diff(frequency) <= 0).any():
        raise MeasureError(f"{path}: frequency does not increase")
    impedance = wave["zr"] + 1j * wave["zi"]
    if (np.abs(impedance) == 0).any():
        raise MeasureError(f"{path}: zero impedance, the probe is shorted")
    return frequency, 1 / impedance


def loop_gain(frequency, y_on, y_off, window_hz):
    """(resonance in Hz, small-signal loop gain) of the mode that grows fastest in the window.

    A parallel resonance is a crossing of the susceptance from negative to positive. The loop
    gain is the core's negative conductance over the tank's loss with the tails off, taken at
    the running tank's resonance: 1 - G_on / G_off.
    """
    if not (len(frequency) == len(y_on) == len(y_off)):
        raise MeasureError("the on and off sweeps have different lengths")
    best = None
    for k in range(len(frequency) - 1):
        low, high = y_on.imag[k], y_on.imag[k + 1]
        if not (low < 0 <= high):
            continue
        share = -low / (high - low)
        f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
        if not window_hz[0] <= f0 <= window_hz[1]:
            continue
        g_on = y_on.real[k] + share * (y_on.real[k + 1] - y_on.real[k])
        g_off = y_off.real[k] + share * (y_off.real[k + 1] - y_off.real[k])
        if g_off <= 0:
            raise MeasureError(f"tank loss with the tails off is {g_off:.3g} S at "
                               f"{f0 / 1e9:.3f} GHz, not positive")
        if best is None or g_on < best[2]:
            best = (f0, 1 - g_on / g_off, g_on)
    if best is None:
        raise MeasureError(f"no parallel resonance between {window_hz[0] / 1e9:.3f} and "
                           f"{window_hz[1] / 1e9:.3f} GHz")
    return best[0], best[1]


def main(argv):
    folder = run_folder(argv)
    gains = []
    for band, name in bands.NAMES.items():
        frequency, y_on = admittance(folder / f"loop_{band}_0.txt")
        frequency_off, y_off = admittance(folder / f"loop_{band}_1.txt")
        if not np.array_equal(frequency, frequency_off):
            raise MeasureError(f"band {band}: the on and off sweeps use different frequencies")
        f0, gain = loop_gain(frequency, y_on, y_off, bands.window(band, VTUNE))
        figure(f"loop_gain_{name}_f_ghz", f0, 1e-9, 4)
        figure(f"loop_gain_{name}", gain, 1.0, 3)
        gains.append(gain)
    figure("loop_gain_min", min(gains), 1.0, 3)
    return 0


if __name__ == "__main__":
    run(main)
