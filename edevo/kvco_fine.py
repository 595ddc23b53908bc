import sys

import numpy as np

from edevo import bands
from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import FOLLOW_TOLERANCE, kvco_max, swing, tone
from edevo.wave import MeasureError, label, point_file, read_run, run_folder

STEP_V = 0.05
VTUNE = tuple(round(0.2 + STEP_V * k, 2) for k in range(29))
COARSE = VTUNE[::4]  # the tuning bench's eight points, 200 mV apart
COLUMNS = ("time", "outp", "outn", "xdut.t1p", "xdut.t1n")


def point_frequency(path, band, vtune):
    """Output frequency in Hz of one point, or None with the reason on stderr."""
    wave = read_run(path, COLUMNS)
    t = wave["time"]
    start = t[0]
    window = bands.window(band, vtune)

    if swing(t, wave["outp"], wave["outn"], start, window_hz=window) is None:
        print(f"{path.name}: no steady output tone in {window[0] / 1e9:.3f} to "
              f"{window[1] / 1e9:.3f} GHz", file=sys.stderr)
        return None
    out = tone(t, wave["outp"], wave["outn"], start)

    if band == 0:
        if swing(t, wave["xdut.t1p"], wave["xdut.t1n"], start, window_hz=window) is None:
            print(f"{path.name}: tank 1 has no steady tone in the low band", file=sys.stderr)
            return None
        core1 = tone(t, wave["xdut.t1p"], wave["xdut.t1n"], start)
        if abs(out.freq_hz / core1.freq_hz - 1) > FOLLOW_TOLERANCE:
            print(f"{path.name}: output at {out.freq_hz / 1e9:.4f} GHz does not follow tank 1 at "
                  f"{core1.freq_hz / 1e9:.4f} GHz", file=sys.stderr)
            return None
    return out.freq_hz


def steepest(vtune_list, freq_list):
    """(slope in GHz/V, lower and upper vtune) of the steepest adjacent pair, the first on a tie."""
    slope = kvco_max(vtune_list, freq_list)
    points = sorted(zip(vtune_list, freq_list))
    volts = np.array([vtune for vtune, _ in points])
    freqs = np.array([freq for _, freq in points])
    slopes = np.abs(np.diff(freqs) / np.diff(volts)) / 1e9
    k = int(np.argmax(slopes))
    return slope, float(volts[k]), float(volts[k + 1])


def main(argv):
    folder = run_folder(argv)
    # The deck lists each loop value with two decimals, which the file names keep.
    freqs = {}
    for band in bands.NAMES:
        for vtune in VTUNE:
            path = point_file(folder, "kvco", band, vtune, spellings=(".2f",))
            freqs[band, vtune] = point_frequency(path, band, vtune)

    # EACH POINT
    for (band, vtune), freq in sorted(freqs.items()):
        figure(f"kvco_fine_{bands.NAMES[band]}_{label(vtune, 2)}_f_ghz", freq, 1e-9, 5)

    # A missing point would hide the steepest segment, so the run fails instead of
    # printing a slope over a gap.
    missing = [f"{bands.NAMES[band]} {vtune:.2f} V"
               for (band, vtune), freq in sorted(freqs.items()) if freq is None]
    if missing:
        raise MeasureError(f"no frequency at {len(missing)} points: {', '.join(missing)}")

    # STEEPEST SEGMENT OF EACH BAND
    slopes = []
    for band, name in bands.NAMES.items():
        slope, lower, upper = steepest(VTUNE, [freqs[band, vtune] for vtune in VTUNE])
        coarse = kvco_max(COARSE, [freqs[band, vtune] for vtune in COARSE])
        figure(f"kvco_fine_{name}_ghz_v", slope, 1.0, 4)
        figure(f"kvco_fine_{name}_from_v", lower, 1.0, 2)
        figure(f"kvco_fine_{name}_to_v", upper, 1.0, 2)
        figure(f"kvco_coarse_{name}_ghz_v", coarse, 1.0, 4)
        slopes.append(slope)
    figure("kvco_fine_max_ghz_v", max(slopes), 1.0, 4)

    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        figure("kvco_fine_run_s_per_point", elapsed / len(freqs), 1.0, 2)
    return 0


if __name__ == "__main__":
    run(main)
