import sys

from edevo import bands
from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import FOLLOW_TOLERANCE, swing, tone, worst
from edevo.wave import label, point_file, read_run, run_folder

# Weakest output of each band in the tune runs at every corner
POINTS = [(0, 0.2), (1, 0.2)]
COLUMNS = ("time", "outp", "outn", "xdut.t1p", "xdut.t1n")


def output_swing(wave, band, vtune, name):
    """Differential peak-to-peak output in V, or None with the reason on stderr."""
    t = wave["time"]
    allowed = bands.window(band, vtune)
    vout = swing(t, wave["outp"], wave["outn"], t[0], window_hz=allowed)
    if vout is None:
        print(f"{name}: no steady output tone in {allowed[0] / 1e9:.3f} to "
              f"{allowed[1] / 1e9:.3f} GHz", file=sys.stderr)
        return None

    if band == 0:
        tank1 = swing(t, wave["xdut.t1p"], wave["xdut.t1n"], t[0], window_hz=allowed)
        out = tone(t, wave["outp"], wave["outn"], t[0])
        core1 = None if tank1 is None else tone(t, wave["xdut.t1p"], wave["xdut.t1n"], t[0])
        if core1 is None or abs(out.freq_hz / core1.freq_hz - 1) > FOLLOW_TOLERANCE:
            print(f"{name}: output at {out.freq_hz / 1e9:.4f} GHz does not follow tank 1",
                  file=sys.stderr)
            return None
    return vout


def main(argv):
    folder = run_folder(argv)
    outputs = []
    simulated_ns = 0.0
    for band, vtune in POINTS:
        wave = read_run(point_file(folder, "match", band, vtune), COLUMNS)
        simulated_ns += wave["time"][-1] * 1e9
        name = f"match_{bands.NAMES[band]}_{label(vtune)}"
        vout = output_swing(wave, band, vtune, name)
        outputs.append(vout)
        figure(f"{name}_out_mvppd", vout, 1e3, 1)

    figure("vout_min_mvppd", worst(outputs, pick=min), 1e3, 1)

    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        figure("match_cpu_s_per_ns", elapsed / simulated_ns, 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
