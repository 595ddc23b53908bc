#!/usr/bin/env python3
"""Pull of the high-band coupling switch against an ideal switch, in the loop-gain bench."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from edevo import bands  # noqa: E402
from edevo.loop_gain import VTUNE, admittance, loop_gain  # noqa: E402
from edevo.wave import MeasureError  # noqa: E402

BAND = 1
SWITCHES = ("xcouplep", "xcouplen")  # the high-band coupling switches of vco_core
IDEAL_OHM = "1m"


def run(command, cwd, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed with code {done.returncode}, see {log}")


# NETLIST

def ideal_netlist(text):
    """The netlist with the channel of each high-band coupling switch replaced by 1 mohm.

    A switch is found by its two channel nets, so a netlist with the devices named otherwise
    (an extraction) is handled too. The gate net is left in place on its feed resistor.
    """
    lines, found = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "xm" and len(fields) > 4 \
                and "fet" in line.lower():
            channel = {fields[1].lower(), fields[3].lower()}
            for switch in SWITCHES:
                if channel == {f"{switch}_sx", f"{switch}_sy"}:
                    lines.append(f"rideal_{fields[0]} {fields[1]} {fields[3]} {IDEAL_OHM}")
                    found.append(switch)
                    break
            else:
                lines.append(line)
            continue
        if line.startswith("+") and lines and lines[-1].startswith("rideal_"):
            continue
        lines.append(line)
    missing = sorted(set(SWITCHES) - set(found))
    if missing:
        raise MeasureError(f"no switch device between the sx and sy nets of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# MEASURES

def resonance(frequency, admittance_values, near_hz):
    """Parallel resonance nearest near_hz, where the susceptance rises through zero."""
    susceptance = admittance_values.imag
    found = []
    for k in range(len(frequency) - 1):
        low, high = susceptance[k], susceptance[k + 1]
        if low < 0 <= high:
            found.append(frequency[k] + (-low / (high - low)) * (frequency[k + 1] - frequency[k]))
    if not found:
        raise MeasureError("no parallel resonance in the sweep")
    return min(found, key=lambda value: abs(value - near_hz))


def measure(folder):
    """(tails-off resonance, tails-on resonance, loop gain) of core 2 in one run folder.

    The tails-on resonance is the loop-gain bench's own, searched from the band's lower edge to
    the end of the sweep, because without the switch's lag it can lie above the band's window.
    The tails-off resonance is the nearest one of the tails-off sweep.
    """
    frequency, y_on = admittance(folder / f"loop_{BAND}_0.txt")
    frequency_off, y_off = admittance(folder / f"loop_{BAND}_1.txt")
    if not np.array_equal(frequency, frequency_off):
        raise MeasureError(f"{folder}: the on and off sweeps use different frequencies")
    window = (bands.window(BAND, VTUNE)[0], frequency[-1])
    f_on, gain = loop_gain(frequency, y_on, y_off, window)
    return resonance(frequency, y_off, f_on), f_on, gain


# ONE CORNER

def corner_run(config, corner, out):
    built = out / corner
    if built.exists():
        shutil.rmtree(built)
    run(["signoff", "sim", config, "loop_gain", "--corner", corner, "--out", str(built)],
        ROOT, out / f"{corner}.log")
    real = built / "spec" / "loop_gain" / corner
    if not (real / "run.sp").is_file():
        raise MeasureError(f"{real}: signoff wrote no run.sp")

    # The copy runs the same deck with the ideal switches, beside signoff's start-up file.
    ideal = built / "ideal"
    shutil.copytree(real, ideal)
    for name in ("loop_0_0.txt", "loop_0_1.txt", "loop_1_0.txt", "loop_1_1.txt"):
        (ideal / name).unlink(missing_ok=True)
    shutil.copy(built / "spice" / ".spiceinit", ideal / ".spiceinit")
    for path in [ideal / "run.sp", *ideal.glob("*.spice")]:
        text = path.read_text()
        if re.search(r"couple[pn]_s[xy]", text):
            path.write_text(ideal_netlist(text))
    run(["ngspice", "-b", "run.sp"], ideal, ideal / "ngspice.log")
    return measure(real), measure(ideal)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/vco.toml")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--out", default="build/ideal_switch")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        (off_real, on_real, gain_real), (off_ideal, on_ideal, gain_ideal) = \
            corner_run(args.config, corner, out)
        print(f"{corner}_tails_off_real_ghz = {off_real / 1e9:.4f}")
        print(f"{corner}_tails_off_ideal_ghz = {off_ideal / 1e9:.4f}")
        print(f"{corner}_tails_off_pull_pct = {100 * (off_ideal / off_real - 1):.2f}")
        print(f"{corner}_tails_on_real_ghz = {on_real / 1e9:.4f}")
        print(f"{corner}_tails_on_ideal_ghz = {on_ideal / 1e9:.4f}")
        print(f"{corner}_tails_on_pull_pct = {100 * (on_ideal / on_real - 1):.2f}")
        print(f"{corner}_loop_gain_real = {gain_real:.3f}")
        print(f"{corner}_loop_gain_ideal = {gain_ideal:.3f}")
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(2) from None
