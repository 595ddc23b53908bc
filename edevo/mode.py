import sys

import numpy as np

from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import settle, worst
from edevo.wave import MeasureError, edges, logic_level, read_run, run_folder

COLUMNS = ("time", "vdd", "vtune", "en", "band", "outp", "outn", "xdut.t1p", "xdut.t1n", "idd_ua")
FREQ_TOL = 0.01
OFF_NS = 50.0  # averaging window for the current with en low, at the end of the record

CORE = "xdut.xcore"
REFERENCE = "iref"
TAILS = ("tail1", "tail2", "tail2b")
RUNNING = {"en_on": ("tail2",), "band_low": ("tail1", "tail2", "tail2b"), "band_high": ("tail2",)}
BAND_NAMES = ("low", "high")
TAIL_TOL = 0.01
AVERAGE_NS = 2.0  # moving mean over the whole cycles of the final tone nearest this length


def logic_edges(wave, name, level, start_high, count):
    values = wave[name]
    if (values[0] >= level) != start_high:
        state = "high" if start_high else "low"
        raise MeasureError(f"{name} must start {state}")
    found = edges(wave["time"], values, level)
    senses = [sense for _, sense in found]
    expected = [(-1 if start_high else 1) * (-1) ** k for k in range(count)]
    if senses != expected:
        raise MeasureError(f"{name} has edges {senses}, expected {expected}")
    return [time for time, _ in found]


# TAIL CURRENTS

def read_operating_point(path):
    """Node voltages printed by ngspice as 'v(node) = value' lines, keyed by node in lower case."""
    if not path.is_file():
        raise MeasureError(f"{path}: operating point not found")
    voltages = {}
    for line in path.read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip().lower()
        if name.startswith("v(") and name.endswith(")"):
            try:
                voltages[name[2:-1]] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name} reads '{value.strip()}'") from None
    return voltages


def node(tail, end):
    return f"{CORE}.x{tail}_{end}"


def gate_sensitivity(up, down, tail):
    """Relative change of the tail's current per volt on its gate, from two operating points.

    The current is the voltage across the tail's source resistor, so the resistor's value cancels.
    """
    names = [f"{CORE}.vbf", node(tail, "s"), node(tail, "x")]
    for point in (up, down):
        missing = [name for name in names if name not in point]
        if missing:
            raise MeasureError(f"operating point has no {', '.join(missing)}")
    drop_up = up[node(tail, "s")] - up[node(tail, "x")]
    drop_down = down[node(tail, "s")] - down[node(tail, "x")]
    gate_step = up[f"{CORE}.vbf"] - down[f"{CORE}.vbf"]
    if min(drop_up, drop_down) <= 1e-3:
        raise MeasureError(f"{tail} is off in the operating points "
                           f"({min(drop_up, drop_down) * 1e3:.3f} mV across its source resistor)")
    if gate_step <= 1e-4:
        raise MeasureError(f"vbf moves {gate_step * 1e3:.4f} mV with the reference current")
    return (drop_up - drop_down) / (0.5 * (drop_up + drop_down)) / gate_step


def average_window(final):
    """Whole cycles of the final tone nearest AVERAGE_NS, or AVERAGE_NS when there is no tone."""
    length = AVERAGE_NS * 1e-9
    if final is None:
        return length
    cycles = max(1, round(length * final.freq_hz))
    return cycles / final.freq_hz


def moving_mean(t, x, start, stop, window):
    """(Middle of each window, mean of x over it) for windows inside start to stop (seconds)."""
    inside = (t >= start) & (t <= stop)
    t, x = t[inside], x[inside]
    if t.size < 2 or t[-1] - t[0] < window:
        raise MeasureError(f"{(stop - start) * 1e9:.2f} ns from {start * 1e9:.2f} ns is shorter "
                           f"than the {window * 1e9:.3f} ns average")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))
    ends = t[t >= t[0] + window]
    means = (np.interp(ends, t, area) - np.interp(ends - window, t, area)) / window
    return ends - 0.5 * window, means


def enters_band(times, values, final, tol=TAIL_TOL):
    """Time at which values enter and stay within tol of final, None when the last is outside."""
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    error = np.abs(values / final - 1)
    outside = np.flatnonzero(error > tol)
    if outside.size == 0:
        return float(times[0])
    k = outside[-1]
    if k + 1 >= len(times):
        return None
    step = (error[k] - tol) / (error[k] - error[k + 1])
    return float(times[k] + step * (times[k + 1] - times[k]))


def tail_settle(t, drop, start, stop, window, sensitivity, offset, tol=TAIL_TOL):
    """(Seconds from start until the tail's mean current settles, or None; correction).

    The final current is the mean over the segment's last window, raised by the filter's
    remaining offset (V) times the tail's gate sensitivity (per volt). The correction is the
    fraction by which the segment end still lies below that final current.
    """
    times, means = moving_mean(t, drop, start, stop, window)
    correction = sensitivity * offset
    settled = enters_band(times, means, means[-1] * (1 + correction), tol)
    seconds = None if settled is None else settled - start
    return seconds, correction


def tail_figures(folder, wave, segments):
    t = wave["time"]
    columns = [f"{CORE}.vbf", REFERENCE]
    columns += [node(tail, end) for tail in TAILS for end in ("s", "x")]
    missing = [name for name in columns if name not in wave]
    if missing:
        raise MeasureError(f"record has no {', '.join(missing)}")

    # GATE SENSITIVITY
    points = {band: [read_operating_point(folder / f"mode_op_{name}_{step}.txt")
                     for step in ("up", "down")]
              for band, name in enumerate(BAND_NAMES)}
    sensitivity = {}
    for label, _, _, band, _ in segments:
        for tail in RUNNING[label]:
            if (tail, band) not in sensitivity:
                sensitivity[tail, band] = gate_sensitivity(*points[band], tail)
    for (tail, band), value in sorted(sensitivity.items()):
        figure(f"{tail}_sens_{BAND_NAMES[band]}_pct_mv", value, 0.1, 4)

    # SETTLING OF EACH RUNNING TAIL
    filter_offset = wave[REFERENCE] - wave[f"{CORE}.vbf"]
    settled = []
    for label, start, stop, band, final in segments:
        window = average_window(final)
        _, offsets = moving_mean(t, filter_offset, start, stop, window)
        figure(f"vbf_offset_{label}_mv", offsets[-1], 1e3, 3)
        for tail in RUNNING[label]:
            drop = wave[node(tail, "s")] - wave[node(tail, "x")]
            seconds, correction = tail_settle(t, drop, start, stop, window,
                                              sensitivity[tail, band], offsets[-1])
            settled.append(seconds)
            figure(f"{tail}_{label}_correction_pct", correction, 100.0, 3)
            if seconds is None:
                print(f"{tail}_{label}: not within {TAIL_TOL * 100:g}% of its settled current by "
                      f"the segment end (correction {correction * 100:+.3f}%)", file=sys.stderr)
            else:
                figure(f"{tail}_{label}_settle_ns", seconds, 1e9, 2)
    worst_seconds = worst(settled, pick=max)
    if worst_seconds is None:
        print(f"tail_settle_ns: {sum(s is None for s in settled)} of {len(settled)} tail currents "
              f"not settled", file=sys.stderr)
    figure("tail_settle_ns", worst_seconds, 1e9, 2)


def idle_tail_figures(wave, segments, off_window):
    """Source and resistor nodes of each switched-off tail, which float behind its open switch.

    Each idle tail is read at the end of every segment where it is off and in the window with
    en low, as the node's mean there, and the lowest and highest of them are printed. They stay
    between the rails by construction; the figures show where they sit.
    """
    t = wave["time"]
    windows = [(label, stop - OFF_NS * 1e-9, stop, RUNNING[label]) for label, _, stop, _, _ in segments]
    windows.append(("en_off", off_window, t[-1], ()))
    levels = []
    for label, start, stop, running in windows:
        inside = (t >= start) & (t <= stop)
        if not inside.any():
            raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns for "
                               f"the idle tails after {label}")
        for tail in TAILS:
            if tail in running:
                continue
            for end in ("s", "x"):
                level = float(np.mean(wave[node(tail, end)][inside]))
                figure(f"idle_{tail}_{end}_{label}_v", level, 1.0, 3)
                levels.append(level)
    figure("idle_tail_min_v", min(levels), 1.0, 3)
    figure("idle_tail_max_v", max(levels), 1.0, 3)


def main(argv):
    folder = run_folder(argv)
    wave = read_run(folder / "mode.txt", COLUMNS)
    t = wave["time"]
    level = logic_level(wave)
    vtune = float(np.median(wave["vtune"]))

    # EVENTS
    en_on, en_off = logic_edges(wave, "en", level, start_high=False, count=2)
    band_low, band_high = logic_edges(wave, "band", level, start_high=True, count=2)
    if not en_on < band_low < band_high < en_off:
        raise MeasureError("events out of order: en must rise, band fall and rise, then en fall")
    events = [
        ("en_on", en_on, band_low, 1),
        ("band_low", band_low, band_high, 0),
        ("band_high", band_high, en_off, 1),
    ]

    # SETTLING AFTER EACH EVENT
    settled = []
    segments = []
    for label, start, stop, band in events:
        name = f"mode_{label}"
        seconds, final = settle(wave, start, stop, band, vtune, name, freq_tol=FREQ_TOL)
        settled.append(seconds)
        segments.append((label, start, stop, band, final))
        if seconds is not None:
            figure(f"{name}_settle_ns", seconds, 1e9, 2)
            figure(f"{name}_f_ghz", final.freq_hz, 1e-9, 4)
            figure(f"{name}_out_mvppd", final.vppd, 1e3, 1)
    figure("settle_ns", worst(settled, pick=max), 1e9, 2)

    # TAIL CURRENTS
    # A record without the tail nodes still gives every other figure.
    try:
        tail_figures(folder, wave, segments)
    except MeasureError as error:
        print(f"mode: no tail figures, {error}", file=sys.stderr)

    # CURRENT WITH EN LOW
    window_start = t[-1] - OFF_NS * 1e-9
    if window_start < en_off + OFF_NS * 1e-9:
        raise MeasureError(f"record ends {(t[-1] - en_off) * 1e9:.1f} ns after en falls, "
                           f"{2 * OFF_NS:.0f} ns needed")
    inside = t >= window_start
    off_ua = float(np.trapezoid(wave["idd_ua"][inside], t[inside]) / (t[-1] - t[inside][0]))
    residue = wave["outp"][inside] - wave["outn"][inside]
    figure("off_ua", off_ua, 1.0, 2)
    try:
        idle_tail_figures(wave, segments, window_start)
    except KeyError as error:
        print(f"mode: no idle tail figures, the record has no {error}", file=sys.stderr)
    figure("mode_off_out_mvppd", float(np.ptp(residue)), 1e3, 2)
    if off_ua > 20.0:
        print(f"mode: {off_ua:.2f} uA from the macro's supply with en low", file=sys.stderr)

    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        figure("mode_cpu_s_per_ns", elapsed / (t[-1] * 1e9), 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
