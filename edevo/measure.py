import math
import sys
from typing import NamedTuple

import numpy as np

from edevo import bands
from edevo.wave import MeasureError, check_trace, finite_number

MIN_CYCLES = 4
TAIL_NS = 20.0  # final tone of a settling record
FOLLOW_TOLERANCE = 2e-3  # output must track tank 1 in the low band


class NoTone(MeasureError):
    """The window holds too few whole cycles to measure a tone."""


class Tone(NamedTuple):
    freq_hz: float
    vppd: float  # differential peak-to-peak, V
    common_mode: float  # mean of (vp + vn) / 2, V
    cycles: int
    offset: float  # mean of vp - vn, V; changes sign when the legs are swapped
    vpp_p: float  # peak-to-peak of vp alone, V
    vpp_n: float  # peak-to-peak of vn alone, V


class Envelope(NamedTuple):
    time: np.ndarray  # middle of each cycle, s
    vppd: np.ndarray
    freq_hz: np.ndarray


# CROSSINGS AND PEAKS

def rising_crossings(t, v, hysteresis=0.05):
    """Return the sample index before each rising zero crossing of v and its interpolated time.

    A crossing counts only after v has gone below -hysteresis * max|v| since the last one, so
    that ripple near zero does not split a cycle.
    """
    candidates = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if candidates.size == 0:
        return candidates, np.empty(0)

    level = hysteresis * np.max(np.abs(v))
    below = np.flatnonzero(v < -level)
    accepted = []
    last = -1
    for index in candidates:
        position = np.searchsorted(below, index, side="right")
        if position and below[position - 1] > last:
            accepted.append(index)
            last = index
    index = np.array(accepted, dtype=int)

    before, after = v[index], v[index + 1]
    times = t[index] + (0.0 - before) * (t[index + 1] - t[index]) / (after - before)
    return index, times


def _vertex(t, x, j, sign):
    # Parabola through the extreme sample and its neighbours, so coarse time steps
    # do not clip the peak.
    if j == 0 or j == len(x) - 1:
        return x[j]
    t0, t1, t2 = t[j - 1], t[j], t[j + 1]
    x0, x1, x2 = x[j - 1], x[j], x[j + 1]
    slope01 = (x1 - x0) / (t1 - t0)
    slope12 = (x2 - x1) / (t2 - t1)
    curve = (slope12 - slope01) / (t2 - t0)
    if curve * sign >= 0:
        return x[j]
    peak_time = 0.5 * (t0 + t1) - slope01 / (2 * curve)
    peak_time = min(max(peak_time, t0), t2)
    peak = x0 + slope01 * (peak_time - t0) + curve * (peak_time - t0) * (peak_time - t1)
    return peak if sign * (peak - x[j]) >= 0 else x[j]


def _cycle_pp(t, x, index):
    swings = np.empty(len(index) - 1)
    for k in range(len(index) - 1):
        first, last = index[k] + 1, index[k + 1] + 1
        segment = x[first:last]
        high = _vertex(t, x, first + int(np.argmax(segment)), 1)
        low = _vertex(t, x, first + int(np.argmin(segment)), -1)
        swings[k] = high - low
    return swings


def _time_mean(t, x, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        return float(np.mean(x[inside])) if inside.any() else float("nan")
    return float(np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def _window(t, signals, t_start, t_stop):
    t_start = -math.inf if t_start is None else t_start
    t_stop = math.inf if t_stop is None else t_stop
    if t_stop <= t_start:
        raise MeasureError(f"window stop {t_stop:.6e} s is not after start {t_start:.6e} s")
    inside = (t >= t_start) & (t <= t_stop)
    return t[inside], [signal[inside] for signal in signals]


# TONE

def tone(t, vp, vn, t_start, t_stop=None):
    """Measure the differential tone vp - vn between t_start and t_stop (seconds)."""
    t, vp, vn = check_trace(t, vp, vn)
    t, (vp, vn) = _window(t, (vp, vn), t_start, t_stop)
    if t.size < 3:
        raise NoTone(f"{t.size} samples in the window, no tone")
    v = vp - vn

    index, times = rising_crossings(t, v)
    cycles = len(times) - 1
    if cycles < MIN_CYCLES:
        raise NoTone(
            f"{max(cycles, 0)} whole cycles between {t[0]:.6e} s and {t[-1]:.6e} s, "
            f"at least {MIN_CYCLES} needed"
        )

    first, last = times[0], times[-1]
    return Tone(
        freq_hz=cycles / (last - first),
        vppd=float(np.mean(_cycle_pp(t, v, index))),
        common_mode=_time_mean(t, 0.5 * (vp + vn), first, last),
        cycles=cycles,
        offset=_time_mean(t, v, first, last),
        vpp_p=float(np.mean(_cycle_pp(t, vp, index))),
        vpp_n=float(np.mean(_cycle_pp(t, vn, index))),
    )


def envelope(t, vp, vn, t_start=None, t_stop=None):
    """Per-cycle differential peak-to-peak and frequency, empty when there is no whole cycle."""
    t, vp, vn = check_trace(t, vp, vn)
    t, (vp, vn) = _window(t, (vp, vn), t_start, t_stop)
    v = vp - vn
    if t.size < 3:
        return Envelope(np.empty(0), np.empty(0), np.empty(0))
    index, times = rising_crossings(t, v)
    if len(times) < 2:
        return Envelope(np.empty(0), np.empty(0), np.empty(0))
    return Envelope(
        time=0.5 * (times[:-1] + times[1:]),
        vppd=_cycle_pp(t, v, index),
        freq_hz=1.0 / np.diff(times),
    )


def _steady(env, t_end, tail, window_hz, min_vppd, steady_tol, ripple):
    # Returns (final vppd, final frequency) of a steady tone at the end of the record, else None.
    last = env.time > t_end - tail
    before = (env.time > t_end - 2 * tail) & ~last
    if last.sum() < MIN_CYCLES or before.sum() < MIN_CYCLES:
        return None

    final = float(np.mean(env.vppd[last]))
    earlier = float(np.mean(env.vppd[before]))
    freq = float(np.mean(env.freq_hz[last]))
    fmin, fmax = window_hz
    if final < min_vppd or not fmin <= freq <= fmax:
        return None
    if abs(final / earlier - 1) > steady_tol:
        return None
    if np.max(np.abs(env.vppd[last] / final - 1)) > ripple:
        return None
    return final, freq


def swing(t, vp, vn, t_start, t_stop=None, window_hz=(0.0, math.inf), ripple=0.1):
    """Differential peak-to-peak (V) of a steady tone in the window, None when there is none."""
    try:
        measured = tone(t, vp, vn, t_start, t_stop)
    except NoTone:
        return None
    fmin, fmax = window_hz
    if not fmin <= measured.freq_hz <= fmax:
        return None
    env = envelope(t, vp, vn, t_start, t_stop)
    if np.max(np.abs(env.vppd / measured.vppd - 1)) > ripple:
        return None
    return measured.vppd


def peak_to_peak(t, v, t_start=None, t_stop=None):
    """Highest less lowest sample of v between t_start and t_stop (seconds), drift included."""
    t, v = check_trace(t, v)
    t, (v,) = _window(t, (v,), t_start, t_stop)
    if t.size < 2:
        raise MeasureError(f"{t.size} samples in the window, no peak-to-peak")
    return float(np.max(v) - np.min(v))


# SETTLING

def settle_time(t, vp, vn, t_event, window_hz, min_vppd=0.4, frac=0.9, tail_ns=20.0,
                steady_tol=0.05, ripple=0.1, freq_tol=None):
    """Seconds from t_event until the per-cycle envelope reaches and stays at frac of final.

    The final amplitude and frequency are the means over the last tail_ns of the record. None
    means no figure: the final tone is below min_vppd, outside window_hz, changing by more
    than steady_tol against the tail window before it, or rippling by more than ripple. With
    freq_tol set, the per-cycle frequency must also stay within freq_tol of the final one.
    """
    t, vp, vn = check_trace(t, vp, vn)
    tail = finite_number(tail_ns, "tail_ns") * 1e-9
    if t[-1] - 2 * tail < t_event:
        raise MeasureError(
            f"record ends {(t[-1] - t_event) * 1e9:.1f} ns after the event, "
            f"two tail windows of {tail_ns} ns are needed"
        )

    env = envelope(t, vp, vn, t_start=t_event)
    steady = _steady(env, t[-1], tail, window_hz, min_vppd, steady_tol, ripple)
    if steady is None:
        return None
    final, freq = steady

    # AMPLITUDE
    threshold = frac * final
    low = np.flatnonzero(env.vppd < threshold)
    if low.size == 0:
        settled = env.time[0]
    else:
        k = low[-1]
        if k + 1 >= len(env.time):
            return None
        step = (threshold - env.vppd[k]) / (env.vppd[k + 1] - env.vppd[k])
        settled = env.time[k] + step * (env.time[k + 1] - env.time[k])

    # FREQUENCY
    if freq_tol is not None:
        off = np.flatnonzero(np.abs(env.freq_hz / freq - 1) > freq_tol)
        if off.size:
            k = off[-1]
            if k + 1 >= len(env.time):
                return None
            error_k = abs(env.freq_hz[k] / freq - 1)
            error_next = abs(env.freq_hz[k + 1] / freq - 1)
            step = (error_k - freq_tol) / (error_k - error_next) if error_k != error_next else 1.0
            settled = max(settled, env.time[k] + step * (env.time[k + 1] - env.time[k]))

    return float(settled - t_event)


def final_tone(t, vp, vn):
    try:
        return tone(t, vp, vn, t[-1] - TAIL_NS * 1e-9)
    except NoTone:
        return None


def settle(wave, t_event, t_stop, band, vtune, name, freq_tol=None):
    """(Seconds from t_event until the output settles in the band's window, final tone).

    The seconds are None, with the reason on stderr, when it does not settle. Only the record
    up to t_stop is used. In the low band the final output must also run at tank 1's
    frequency, so that core 2 oscillating alone is not taken for the low band.
    """
    t = wave["time"]
    inside = t <= t_stop
    t = t[inside]
    vp, vn = wave["outp"][inside], wave["outn"][inside]
    allowed = bands.window(band, vtune)

    seconds = settle_time(t, vp, vn, t_event, allowed, tail_ns=TAIL_NS, freq_tol=freq_tol)
    final = final_tone(t, vp, vn)
    if seconds is None:
        found = "no tone" if final is None else \
            f"{final.freq_hz / 1e9:.4f} GHz at {final.vppd * 1e3:.1f} mVppd"
        print(f"{name}: final output {found}, not a steady tone of at least 400 mVppd in "
              f"{allowed[0] / 1e9:.3f} to {allowed[1] / 1e9:.3f} GHz", file=sys.stderr)
        return None, final

    if band == 0:
        tank1 = final_tone(t, wave["xdut.t1p"][inside], wave["xdut.t1n"][inside])
        if tank1 is None or abs(final.freq_hz / tank1.freq_hz - 1) > FOLLOW_TOLERANCE:
            found = "no tone" if tank1 is None else f"{tank1.freq_hz / 1e9:.4f} GHz"
            print(f"{name}: output at {final.freq_hz / 1e9:.4f} GHz does not follow tank 1 "
                  f"({found})", file=sys.stderr)
            return None, final
    return seconds, final


# FIGURES ACROSS POINTS

def _check_pick(pick):
    if pick not in (min, max):
        raise MeasureError("pick must be min or max")


def worst(values, pick=min):
    """Worst of values by pick; None when any point has no figure."""
    _check_pick(pick)
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(value is None for value in values):
        return None
    numbers = sorted(finite_number(value, "figure") for value in values)
    return pick(numbers)


def worst_item(figures, pick=min):
    """(name, value) of the worst figure in a mapping; ties go to the first name in sort order."""
    _check_pick(pick)
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    missing = sorted(name for name, value in figures.items() if value is None)
    if missing:
        return missing[0], None
    items = sorted((str(name), finite_number(value, f"figure {name}"))
                   for name, value in figures.items())
    value = pick(number for _, number in items)
    return next(item for item in items if item[1] == value)


def overlap_pct(f_low_band_max, f_high_band_min):
    """Band overlap in percent, positive when the low band reaches past the bottom of the high band."""
    low = finite_number(f_low_band_max, "highest low-band frequency")
    high = finite_number(f_high_band_min, "lowest high-band frequency")
    if low <= 0 or high <= 0:
        raise MeasureError("band edge frequencies must be positive")
    return 100.0 * (low / high - 1.0)


def kvco_max(vtune_list, freq_list):
    """Largest |df/dv| in GHz/V between adjacent tuning points, frequencies given in Hz."""
    vtune_list, freq_list = list(vtune_list), list(freq_list)
    if len(vtune_list) != len(freq_list):
        raise MeasureError(f"{len(vtune_list)} tuning voltages but {len(freq_list)} frequencies")
    if len(vtune_list) < 2:
        raise MeasureError("at least two tuning points are needed for a slope")
    if any(freq is None for freq in freq_list):
        return None

    points = sorted((finite_number(vtune, "tuning voltage"), finite_number(freq, "frequency"))
                    for vtune, freq in zip(vtune_list, freq_list))
    volts = np.array([vtune for vtune, _ in points])
    freqs = np.array([freq for _, freq in points])
    if (np.diff(volts) == 0).any():
        raise MeasureError("tuning voltage repeated, no slope between equal points")

    # Frequencies in GHz here would give a slope a billion times too small and pass silently.
    if freqs.min() < 1e6:
        raise MeasureError(f"frequency {freqs.min():g} is below 1 MHz, give frequencies in Hz")
    return float(np.max(np.abs(np.diff(freqs) / np.diff(volts))) / 1e9)
