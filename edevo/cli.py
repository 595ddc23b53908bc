import argparse
import re
import sys

from edevo.measure import tone
from edevo.wave import MeasureError, read_wave


def run(main, argv=None):
    """Call main(argv) and exit with its code; a MeasureError exits 2 with one line on stderr."""
    try:
        code = main(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(2) from None
    raise SystemExit(code or 0)


def figure(name, value, scale=1.0, digits=4):
    if value is not None:
        print(f"{name} = {value * scale:.{digits}f}")


def elapsed_seconds(log):
    # The deck ends with rusage, whose elapsed time covers every transient of the run.
    if not log.is_file():
        return None
    times = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)",
                       log.read_text(errors="replace"))
    return float(times[-1]) if times else None


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m edevo.cli",
                                     description="Measure the differential tone in a wrdata file.")
    parser.add_argument("wave")
    parser.add_argument("--vp", default="v(outp)")
    parser.add_argument("--vn", default="v(outn)")
    parser.add_argument("--start", type=float, default=0.0, help="window start, s")
    parser.add_argument("--stop", type=float, default=None, help="window stop, s")
    args = parser.parse_args(argv)

    wave = read_wave(args.wave, required=("time", args.vp, args.vn))
    measured = tone(wave["time"], wave[args.vp.lower()], wave[args.vn.lower()],
                    args.start, args.stop)
    print(f"freq_ghz={measured.freq_hz / 1e9:.6f} vppd_mv={measured.vppd * 1e3:.2f} "
          f"common_mode_v={measured.common_mode:.4f} cycles={measured.cycles}")
    return 0


if __name__ == "__main__":
    run(main)
