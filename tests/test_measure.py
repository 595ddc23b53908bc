import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from edevo.cli import main, run
from edevo.measure import (
    envelope,
    kvco_max,
    overlap_pct,
    peak_to_peak,
    settle_time,
    swing,
    tone,
    worst,
    worst_item,
)
from edevo.wave import MeasureError, read_wave

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
STEP = 2e-12
LOW_BAND = (2.2e9, 2.95e9)


def grid(stop, step=STEP):
    return np.arange(int(round(stop / step)) + 1) * step


def legs(t, amplitude, freq=2.5e9, phase=0.3, cm=1.2):
    # Differential peak amplitude split evenly over the two legs.
    wave = 0.5 * amplitude * np.sin(2 * np.pi * freq * t + phase)
    return cm + wave, cm - wave


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# TONE

def test_sine_frequency_and_amplitude():
    t = grid(20e-9)
    vp, vn = legs(t, 0.3)
    measured = tone(t, vp, vn, 2e-9, 18e-9)
    assert measured.freq_hz == pytest.approx(2.5e9, rel=1e-3)
    assert measured.vppd == pytest.approx(0.6, rel=1e-2)
    assert measured.common_mode == pytest.approx(1.2, abs=1e-3)
    assert 38 <= measured.cycles <= 40


def test_coarse_step_keeps_peak():
    t = grid(40e-9, step=20e-12)
    vp, vn = legs(t, 0.3, freq=3.25e9)
    measured = tone(t, vp, vn, 2e-9)
    assert measured.freq_hz == pytest.approx(3.25e9, rel=1e-3)
    assert measured.vppd == pytest.approx(0.6, rel=2e-3)


def test_ripple_near_zero_counts_once():
    t = grid(20e-9, step=1e-12)
    vp, vn = legs(t, 0.3)
    ripple = 0.02 * np.sin(2 * np.pi * 45e9 * t)
    measured = tone(t, vp + ripple, vn - ripple, 2e-9)
    assert measured.freq_hz == pytest.approx(2.5e9, rel=1e-3)


def test_uneven_legs_and_swap():
    t = grid(20e-9)
    wave = np.sin(2 * np.pi * 2.5e9 * t + 0.7)
    vp = 1.2 + 0.35 * wave
    vn = 1.0 - 0.25 * wave
    straight = tone(t, vp, vn, 2e-9)
    swapped = tone(t, vn, vp, 2e-9)

    assert straight.vppd == pytest.approx(1.2, rel=1e-2)
    assert straight.common_mode == pytest.approx(1.1, abs=2e-3)
    assert straight.offset == pytest.approx(0.2, abs=2e-3)
    assert (straight.vpp_p, straight.vpp_n) == pytest.approx((0.7, 0.5), rel=1e-2)

    assert swapped.vppd == pytest.approx(straight.vppd, rel=1e-3)
    assert swapped.freq_hz == pytest.approx(straight.freq_hz, rel=1e-3)
    assert swapped.offset == pytest.approx(-0.2, abs=2e-3)
    assert (swapped.vpp_p, swapped.vpp_n) == pytest.approx((0.5, 0.7), rel=1e-2)


def test_too_few_cycles():
    t = grid(3e-9)
    vp, vn = legs(t, 0.3)
    with pytest.raises(MeasureError, match="whole cycles"):
        tone(t, vp, vn, 0.0, 1.5e-9)


def test_envelope_per_cycle():
    t = grid(10e-9)
    vp, vn = legs(t, 0.4, freq=2.0e9)
    env = envelope(t, vp, vn)
    assert len(env.time) == 19
    assert np.allclose(env.vppd, 0.8, rtol=1e-2)
    assert np.allclose(env.freq_hz, 2.0e9, rtol=1e-3)


# SETTLING

def startup(t, t_on, tau, peak, freq=2.5e9):
    amplitude = np.where(t > t_on, peak * (1 - np.exp(-(t - t_on) / tau)), 0.0)
    wave = 0.5 * amplitude * np.sin(2 * np.pi * freq * t + 0.3)
    return 0.9 + wave, 0.9 - wave


def test_startup_t90():
    t = grid(400e-9)
    t_on, tau = 10e-9, 20e-9
    vp, vn = startup(t, t_on, tau, 0.8)
    measured = settle_time(t, vp, vn, t_on, LOW_BAND)
    assert measured == pytest.approx(tau * math.log(10), abs=1e-9)

    half = settle_time(t, vp, vn, t_on, LOW_BAND, frac=0.5)
    assert half == pytest.approx(tau * math.log(2), abs=1e-9)


def test_frequency_settling():
    t = grid(400e-9)
    t_event, tau = 20e-9, 10e-9
    after = np.clip(t - t_event, 0, None)
    freq = 2.5e9 + 0.3e9 * (1 - np.exp(-after / tau))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)))
    vp = 0.9 + 0.3 * np.sin(phase)
    vn = 0.9 - 0.3 * np.sin(phase)
    window = (2.2e9, 3.4e9)

    amplitude_only = settle_time(t, vp, vn, t_event, window)
    assert amplitude_only < 1e-9

    exact = tau * math.log(0.3e9 / (0.01 * 2.8e9))
    measured = settle_time(t, vp, vn, t_event, window, freq_tol=0.01)
    assert measured == pytest.approx(exact, abs=1e-9)


def test_tone_outside_band_window():
    t = grid(200e-9)
    vp, vn = startup(t, 5e-9, 10e-9, 0.8, freq=3.0e9)
    assert settle_time(t, vp, vn, 5e-9, LOW_BAND) is None
    assert settle_time(t, vp, vn, 5e-9, (2.2e9, 3.3e9)) is not None


def test_small_tone_gives_no_figure():
    t = grid(200e-9)
    vp, vn = startup(t, 5e-9, 10e-9, 0.15)
    assert settle_time(t, vp, vn, 5e-9, LOW_BAND) is None
    assert settle_time(t, vp, vn, 5e-9, LOW_BAND, min_vppd=0.2) is not None


def test_tone_that_grows_then_dies():
    t = grid(400e-9)
    rise = 1 - np.exp(-t / 10e-9)
    fall = np.exp(-np.clip(t - 300e-9, 0, None) / 200e-9)
    wave = 0.5 * 1.6 * rise * fall * np.sin(2 * np.pi * 2.5e9 * t + 0.3)
    vp, vn = 0.9 + wave, 0.9 - wave

    # Still 0.97 Vppd at the end, so only the decay between tail windows stops the figure.
    assert settle_time(t, vp, vn, 0.0, LOW_BAND) is None
    assert settle_time(t, vp, vn, 0.0, LOW_BAND, steady_tol=0.2) is not None

    dead = np.exp(-np.clip(t - 150e-9, 0, None) / 10e-9)
    wave = 0.5 * 1.6 * rise * dead * np.sin(2 * np.pi * 2.5e9 * t + 0.3)
    assert settle_time(t, 0.9 + wave, 0.9 - wave, 0.0, LOW_BAND) is None


def test_tank_noise_gives_no_figure():
    t = grid(400e-9)
    rng = np.random.default_rng(20240611)
    numerator, denominator = signal.iirpeak(2.5e9, 6, fs=1 / STEP)
    noise = signal.lfilter(numerator, denominator, rng.standard_normal(t.size))
    noise *= 1.0 / np.mean(envelope(t, noise, 0 * noise).vppd)
    vp, vn = 0.9 + 0.5 * noise, 0.9 - 0.5 * noise

    assert settle_time(t, vp, vn, 0.0, LOW_BAND) is None
    assert swing(t, vp, vn, 100e-9, window_hz=LOW_BAND) is None

    # With any frequency accepted, only the amplitude ripple and drift checks stop the figure.
    anything = (0.0, 1e12)
    assert settle_time(t, vp, vn, 0.0, anything) is None
    assert settle_time(t, vp, vn, 0.0, anything, steady_tol=10) is None
    assert settle_time(t, vp, vn, 0.0, anything, ripple=10) is None
    assert swing(t, vp, vn, 100e-9, window_hz=anything) is None
    assert settle_time(t, vp, vn, 0.0, anything, steady_tol=10, ripple=10) is not None
    assert swing(t, vp, vn, 100e-9, window_hz=anything, ripple=10) is not None


def test_swing_of_steady_tone():
    t = grid(40e-9)
    vp, vn = legs(t, 0.25)
    assert swing(t, vp, vn, 5e-9, window_hz=LOW_BAND) == pytest.approx(0.5, rel=1e-2)
    assert swing(t, vp, vn, 5e-9, window_hz=(2.6e9, 2.95e9)) is None
    assert swing(t, vp * 0 + 1.2, vn * 0 + 1.2, 5e-9) is None


def test_record_too_short_for_tail():
    t = grid(30e-9)
    vp, vn = legs(t, 0.3)
    with pytest.raises(MeasureError, match="tail windows"):
        settle_time(t, vp, vn, 0.0, LOW_BAND, tail_ns=20.0)


# FIGURES ACROSS POINTS

def test_worst_ignores_order():
    edges = [2.43e9, 2.38e9, 2.51e9, 2.40e9]
    assert worst(edges, pick=min) == worst(edges[::-1], pick=min) == 2.38e9
    assert worst(edges, pick=max) == worst(sorted(edges), pick=max) == 2.51e9
    assert worst([0.5, None, 0.7]) is None
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])

    figures = {"ss_cold/vt0": 0.42, "tt/vt7": 0.55, "ff_hot/vt3": 0.42}
    reverse = dict(reversed(list(figures.items())))
    assert worst_item(figures) == worst_item(reverse) == ("ff_hot/vt3", 0.42)
    assert worst_item(figures, pick=max) == ("tt/vt7", 0.55)


def test_overlap():
    assert overlap_pct(3.3e9, 3.2e9) == pytest.approx(3.125)
    assert overlap_pct(3.1e9, 3.2e9) < 0


def test_kvco_unsorted():
    vtune = [0.2, 0.6, 1.0, 1.4, 0.0, 0.4, 0.8, 1.2]
    rise = {0.0: 0.0, 0.2: 0.05, 0.4: 0.25, 0.6: 0.38, 0.8: 0.50, 1.0: 0.60, 1.2: 0.68, 1.4: 0.74}
    freqs = [2.4e9 + rise[v] * 1e9 for v in vtune]
    assert kvco_max(vtune, freqs) == pytest.approx(1.0)
    assert kvco_max(vtune[::-1], freqs[::-1]) == pytest.approx(1.0)
    assert kvco_max(vtune, [*freqs[:-1], None]) is None
    with pytest.raises(MeasureError, match="Hz"):
        kvco_max(vtune, [freq / 1e9 for freq in freqs])
    with pytest.raises(MeasureError, match="repeated"):
        kvco_max([0.0, 0.0], [2.4e9, 2.5e9])


# WAVEFORM FILES

def test_read_good_file(tmp_path):
    t = grid(10e-9)
    vp, vn = legs(t, 0.3)
    path = tmp_path / "tone.txt"
    write_wave(path, {"time": t, "v(outp)": vp, "v(outn)": vn})
    wave = read_wave(path, required=("time", "V(OUTP)", "v(outn)"))
    assert sorted(wave) == ["time", "v(outn)", "v(outp)"]
    measured = tone(wave["time"], wave["v(outp)"], wave["v(outn)"], 1e-9)
    assert measured.freq_hz == pytest.approx(2.5e9, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "header"),
    ("truncated.txt", "line 9 has 2 values"),
    ("nan.txt", "line 6.*not finite"),
    ("time_backwards.txt", "line 7.*does not increase"),
    ("missing_column.txt", "required column missing: v\\(outn\\)"),
])
def test_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wave(CASES / name, required=("time", "v(outp)", "v(outn)"), min_samples=4)


def test_missing_file_and_short_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wave(tmp_path / "absent.txt")

    garbled = tmp_path / "word.txt"
    garbled.write_text("time v(outp)\n0.0 1.2\n1e-12 high\n")
    with pytest.raises(MeasureError, match="non-numeric value 'high'"):
        read_wave(garbled, min_samples=1)

    with pytest.raises(MeasureError, match="8 samples, at least 16"):
        read_wave(CASES / "nan.txt")


# COMMAND LINE

def test_run_exits_2_on_measure_error(capsys):
    with pytest.raises(SystemExit) as stop:
        run(main, [str(CASES / "truncated.txt")])
    assert stop.value.code == 2
    assert capsys.readouterr().err.startswith("error: ")


def test_cli_subprocess(tmp_path):
    command = [sys.executable, "-m", "edevo.cli"]
    failed = subprocess.run([*command, str(CASES / "empty.txt")],
                            capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode == 2
    assert failed.stderr.startswith("error: ") and "empty" in failed.stderr

    t = grid(10e-9)
    vp, vn = legs(t, 0.3)
    path = tmp_path / "tone.txt"
    write_wave(path, {"time": t, "v(outp)": vp, "v(outn)": vn})
    passed = subprocess.run([*command, str(path), "--start", "1e-9"],
                            capture_output=True, text=True, cwd=ROOT)
    assert passed.returncode == 0, passed.stderr
    assert "freq_ghz=2.5000" in passed.stdout



# PEAK TO PEAK

def test_peak_to_peak_of_ripple():
    # At 5 GHz on the 2 ps grid the crests fall on samples, so 35 mV peaks give exactly 70 mV.
    t = grid(14e-9)
    v = 0.2 + 0.035 * np.sin(2 * np.pi * 5e9 * t)
    assert peak_to_peak(t, v) == pytest.approx(0.070, abs=1e-12)

    spiked = v.copy()
    spiked[t < 0.5e-9] = 0.5
    assert peak_to_peak(t, spiked, t_start=1e-9) == pytest.approx(0.070, abs=1e-12)
    assert peak_to_peak(t, spiked) == pytest.approx(0.5 - 0.165, abs=1e-12)

    drift = 0.8 + 1e6 * t
    assert peak_to_peak(t, drift, 2e-9, 12e-9) == pytest.approx(0.010, abs=1e-9)
    assert peak_to_peak(t, 0 * t + 0.8) == 0.0
    with pytest.raises(MeasureError, match="no peak-to-peak"):
        peak_to_peak(t, v, 3e-9, 3.001e-9)
