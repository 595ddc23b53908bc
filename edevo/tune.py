import sys

import numpy as np

from edevo import bands
from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import (FOLLOW_TOLERANCE, kvco_max, overlap_pct, peak_to_peak, swing, tone,
                           worst)
from edevo.netlist import mos_devices, peak_stress
from edevo.wave import label, point_file, read_run, run_folder

VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
COLUMNS = ("time", "outp", "outn", "idd_ma", "xdut.t1p", "xdut.t1n", "xdut.t2p", "xdut.t2n",
           "vtune")
STRESSED = ("xdut.xcore.", "xdut.xbuf.")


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


def main(argv):
    folder = run_folder(argv)
    devices = [device for device in mos_devices(folder / "run.sp") if device.path.startswith(STRESSED)]

    points = {(band, vtune): measure_point(point_file(folder, "tune", band, vtune), band, vtune,
                                           devices)
              for band in bands.NAMES for vtune in VTUNE}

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

    # The unsaved start of each transient counts, so a record's length is its last time.
    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        simulated_ns = sum(point["simulated_ns"] for point in points.values())
        figure("tune_run_s_per_ns", elapsed / simulated_ns, 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
