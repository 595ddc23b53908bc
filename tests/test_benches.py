import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from edevo import bands, match, mode, startup, tune
from edevo.wave import MeasureError

ROOT = Path(__file__).parent.parent
STEP = 5e-12
VDD = 1.8


def grid(start, stop, step=STEP):
    return start + np.arange(int(round((stop - start) / step)) + 1) * step


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([np.broadcast_to(columns[name], columns["time"].shape) for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def logic(t, edges, start_high=False):
    # 100 ps ramps that cross vdd/2 exactly at each edge time
    state = start_high
    level = np.full(t.shape, VDD if state else 0.0)
    for time in edges:
        ramp = np.clip((t - time) / 100e-12 + 0.5, 0, 1)
        after = (1 - ramp) if state else ramp
        level = np.where(t >= time - 50e-12, VDD * after, level)
        state = not state
    return level


# BAND WINDOWS

def test_band_table():
    assert bands.typical_hz(0, 0.2) == pytest.approx(bands.TYPICAL_GHZ[0][0] * 1e9)
    assert bands.typical_hz(1, 1.6) == pytest.approx(bands.TYPICAL_GHZ[1][-1] * 1e9)
    low_ghz = bands.TYPICAL_GHZ[0]
    assert bands.typical_hz(0, 0.5) == pytest.approx(0.5 * (low_ghz[1] + low_ghz[2]) * 1e9)
    with pytest.raises(MeasureError):
        bands.typical_hz(0, 1.7)
    with pytest.raises(MeasureError):
        bands.typical_hz(2, 0.9)


@pytest.mark.parametrize("vtune", np.linspace(0.2, 1.6, 29))
def test_band_windows_apart(vtune):
    low, high = bands.window(0, vtune), bands.window(1, vtune)
    assert low[1] <= high[0]
    assert low[0] < 1.04 * bands.typical_hz(0, vtune) < low[1]
    assert high[0] < 0.96 * bands.typical_hz(1, vtune) < high[1]
    assert low[0] < 0.9 * bands.typical_hz(0, vtune)
    assert high[1] > 1.1 * bands.typical_hz(1, vtune)


# START-UP BENCH

def startup_point(folder, band, vtune, tau, freq=None, t_edge=2e-9, stop=200e-9, die_at=None):
    t = grid(0.0, stop)
    freq = bands.typical_hz(band, vtune) if freq is None else freq
    amplitude = np.where(t > t_edge, 0.8 * (1 - np.exp(-(t - t_edge) / tau)), 0.0)
    if die_at is not None:
        amplitude *= np.exp(-np.clip(t - die_at, 0, None) / 10e-9)
    wave = 0.25 * amplitude * np.sin(2 * np.pi * freq * t + 0.3)
    tank1 = 3 * wave if band == 0 else 0 * wave
    write_wave(folder / f"startup_{band}_{vtune:g}.txt", {
        "time": t, "vdd": VDD, "en": logic(t, [t_edge]),
        "outp": 1.0 + wave, "outn": 1.0 - wave,
        "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1,
    })


def startup_run(folder, taus, special=None):
    special = special or {}
    for (band, vtune), tau in taus.items():
        startup_point(folder, band, vtune, tau, **special.get((band, vtune), {}))


TAUS = {(0, 0.2): 10e-9, (0, 1.6): 12e-9, (1, 0.2): 15e-9, (1, 1.6): 8e-9}


@pytest.mark.parametrize("slowest", [(0, 0.2), (1, 1.6)])
def test_startup_worst_point(tmp_path, run_post, slowest):
    taus = dict(TAUS)
    taus[slowest] = 30e-9
    startup_run(tmp_path, taus)
    code, figures, _ = run_post(startup, tmp_path)
    assert code == 0
    assert figures["t90_ns"] == pytest.approx(30 * math.log(10), abs=1.0)
    assert figures["startup_low_1v6_t90_ns"] == pytest.approx(12 * math.log(10), abs=1.0)
    assert figures["startup_high_0v2_f_ghz"] == pytest.approx(bands.TYPICAL_GHZ[1][0], rel=1e-3)
    assert figures["startup_low_0v2_out_mvppd"] == pytest.approx(800, rel=0.02)


def test_startup_low_band_run_at_3ghz(tmp_path, run_post):
    startup_run(tmp_path, TAUS, {(0, 0.2): {"freq": 3.0e9}})
    code, figures, err = run_post(startup, tmp_path)
    assert code == 0
    assert "t90_ns" not in figures
    assert "startup_low_0v2_t90_ns" not in figures
    assert "startup_high_0v2_t90_ns" in figures
    assert "3.0000 GHz" in err


def test_startup_tone_that_dies(tmp_path, run_post):
    startup_run(tmp_path, TAUS, {(1, 1.6): {"die_at": 120e-9}})
    code, figures, _ = run_post(startup, tmp_path)
    assert code == 0
    assert "t90_ns" not in figures
    assert "startup_high_1v6_t90_ns" not in figures


def test_startup_output_not_from_core_1(tmp_path, run_post):
    startup_run(tmp_path, TAUS)
    path = tmp_path / "startup_0_0.2.txt"
    data = np.loadtxt(path, skiprows=1)
    t = data[:, 0]
    stray = 0.3 * np.sin(2 * np.pi * 2.30e9 * t)
    data[:, 5], data[:, 6] = VDD + stray, VDD - stray
    np.savetxt(path, data, fmt="%.9e", header="time vdd en outp outn xdut.t1p xdut.t1n", comments="")
    code, figures, err = run_post(startup, tmp_path)
    assert code == 0
    assert "t90_ns" not in figures
    assert "does not follow tank 1" in err


def test_startup_bad_records(tmp_path, run_post):
    startup_run(tmp_path, TAUS)
    path = tmp_path / "startup_1_0.2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    code, figures, err = run_post(startup, tmp_path)
    assert code == 2 and "truncated" in err and "t90_ns" not in figures

    path.unlink()
    code, _, err = run_post(startup, tmp_path)
    assert code == 2 and "no waveform" in err

    startup_point(tmp_path, 1, 0.2, 10e-9, stop=30e-9)
    code, _, err = run_post(startup, tmp_path)
    assert code == 2 and "tail windows" in err


def test_startup_needs_an_enable_edge(tmp_path, run_post):
    startup_run(tmp_path, TAUS)
    path = tmp_path / "startup_0_1.6.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = VDD
    np.savetxt(path, data, fmt="%.9e", header="time vdd en outp outn xdut.t1p xdut.t1n", comments="")
    code, _, err = run_post(startup, tmp_path)
    assert code == 2 and "en is high" in err


# MODE BENCH

EVENTS = (5e-9, 180e-9, 355e-9, 500e-9)


def mode_record(folder, taus=(10e-9, 15e-9, 6e-9), freqs=None, dying=None, columns=None):
    """en rises, band falls and rises, en falls, at EVENTS; each mode's tone regrows with its tau."""
    t = grid(0.0, 650e-9)
    en_on, band_low, band_high, en_off = EVENTS
    freqs = freqs or (bands.typical_hz(1, 0.9), bands.typical_hz(0, 0.9), bands.typical_hz(1, 0.9))
    starts = (en_on, band_low, band_high)
    stops = (band_low, band_high, en_off)

    amplitude = np.zeros(t.size)
    freq = np.full(t.size, freqs[0])
    for k in range(3):
        inside = (t >= starts[k]) & (t < stops[k])
        elapsed = t[inside] - starts[k]
        floor = 0.0 if k == 0 else 0.2
        amplitude[inside] = 0.8 * (1 - (1 - floor) * np.exp(-elapsed / taus[k]))
        if dying == k:
            amplitude[inside] *= np.exp(-np.clip(elapsed - 60e-9, 0, None) / 10e-9)
        freq[inside] = freqs[k]
    after = t >= en_off
    amplitude[after] = 0.8 * np.exp(-(t[after] - en_off) / 2e-9)
    freq[after] = freqs[2]

    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)))
    wave = 0.25 * amplitude * np.sin(phase + 0.3)
    # Core 1 runs in the low band only and dies out in about 2 ns after it.
    core1 = np.where(t < band_low, 0.0, np.exp(-np.clip(t - band_high, 0, None) / 2e-9))
    tank1 = 3 * core1 * wave
    record = {
        "time": t, "vdd": VDD, "vtune": 0.9,
        "en": logic(t, [en_on, en_off]), "band": logic(t, [band_low, band_high], start_high=True),
        "outp": 1.0 + wave, "outn": 1.0 - wave, "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1,
        "idd_ua": np.where((t > en_on) & (t < en_off), 5000.0, 15.0),
    }
    for name in columns or ():
        record.pop(name)
    write_wave(folder / "mode.txt", record)


def test_mode_sequence(tmp_path, run_post):
    mode_record(tmp_path)
    code, figures, _ = run_post(mode, tmp_path)
    assert code == 0
    assert figures["mode_en_on_settle_ns"] == pytest.approx(10 * math.log(10), abs=1.0)
    assert figures["mode_band_low_settle_ns"] == pytest.approx(15 * math.log(8), abs=1.0)
    assert figures["mode_band_high_settle_ns"] == pytest.approx(6 * math.log(8), abs=1.0)
    assert figures["settle_ns"] == pytest.approx(15 * math.log(8), abs=1.0)
    assert figures["mode_band_low_f_ghz"] == pytest.approx(bands.typical_hz(0, 0.9) / 1e9, rel=1e-3)
    assert figures["off_ua"] == pytest.approx(15.0, rel=1e-6)
    assert figures["mode_off_out_mvppd"] < 1.0


def test_mode_worst_in_other_order(tmp_path, run_post):
    mode_record(tmp_path, taus=(20e-9, 5e-9, 6e-9))
    code, figures, _ = run_post(mode, tmp_path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(20 * math.log(10), abs=1.0)


@pytest.mark.parametrize("case", ["low_band_at_3ghz", "high_band_dies"])
def test_mode_no_figure(tmp_path, run_post, case):
    high = bands.typical_hz(1, 0.9)
    if case == "low_band_at_3ghz":
        mode_record(tmp_path, freqs=(high, 3.0e9, high))
    else:
        mode_record(tmp_path, dying=2)
    code, figures, _ = run_post(mode, tmp_path)
    assert code == 0
    assert "settle_ns" not in figures
    assert "off_ua" in figures


def test_mode_bad_records(tmp_path, run_post):
    mode_record(tmp_path, columns=["idd_ua"])
    code, _, err = run_post(mode, tmp_path)
    assert code == 2 and "idd_ua" in err

    (tmp_path / "mode.txt").unlink()
    code, _, err = run_post(mode, tmp_path)
    assert code == 2 and "not found" in err


def test_mode_needs_every_edge(tmp_path, run_post):
    mode_record(tmp_path)
    path = tmp_path / "mode.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    data[:, header.index("band")] = np.where(data[:, 0] > EVENTS[1], 0.0, VDD)
    np.savetxt(path, data, fmt="%.9e", header=" ".join(header), comments="")
    code, figures, err = run_post(mode, tmp_path)
    assert code == 2 and "band has edges" in err and not figures


# MATCH BENCH

def match_point(folder, band, vtune, vppd, freq=None):
    t = grid(16e-9, 30e-9)
    freq = bands.typical_hz(band, vtune) if freq is None else freq
    wave = 0.25 * vppd * np.sin(2 * np.pi * freq * t + 0.3)
    tank1 = 3 * wave if band == 0 else 0 * wave
    write_wave(folder / f"match_{band}_{vtune:.1f}.txt", {
        "time": t, "outp": 1.0 + wave, "outn": 1.0 - wave,
        "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1,
    })


@pytest.mark.parametrize("low, high", [(0.45, 0.50), (0.52, 0.47)])
def test_match_weakest(tmp_path, run_post, low, high):
    (band_low, vtune_low), (band_high, vtune_high) = match.POINTS
    match_point(tmp_path, band_low, vtune_low, low)
    match_point(tmp_path, band_high, vtune_high, high)
    code, figures, _ = run_post(match, tmp_path)
    assert code == 0
    assert figures["vout_min_mvppd"] == pytest.approx(1e3 * min(low, high), rel=5e-3)


def test_match_low_band_run_at_3ghz(tmp_path, run_post):
    (band_low, vtune_low), (band_high, vtune_high) = match.POINTS
    match_point(tmp_path, band_low, vtune_low, 0.6, freq=3.0e9)
    match_point(tmp_path, band_high, vtune_high, 0.6)
    code, figures, _ = run_post(match, tmp_path)
    assert code == 0
    assert "vout_min_mvppd" not in figures


def test_match_missing_point_fails(tmp_path):
    band, vtune = match.POINTS[0]
    match_point(tmp_path, band, vtune, 0.6)
    command = [sys.executable, "-m", "edevo.match", str(tmp_path)]
    failed = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode == 2
    assert failed.stderr.startswith("error: ") and "no waveform" in failed.stderr
    assert "vout_min_mvppd" not in failed.stdout


# TUNE BENCH

TUNE_DECK = """* tune deck as signoff writes it, cut down to one core device
.subckt vco vdd vss vtune
xcore t1p t1n vss core
.ends vco
.subckt core p n vss
xm p n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends core
xdut vddm 0 vtune vco
.control
tran 4p 70n 56n 4p
.endc
.end
"""


def tune_point(folder, band, vtune, ripple, freq=None, stop_ns=None):
    # The deck stores the bench's window of each tuning point, and the long runs go on to 300 ns.
    start_ns, window_stop_ns = tune.WINDOW_NS
    t = grid(start_ns * 1e-9, (stop_ns or window_stop_ns) * 1e-9)
    freq = bands.typical_hz(band, vtune) if freq is None else freq
    wave = 0.25 * 0.7 * np.sin(2 * np.pi * freq * t + 0.3)
    tank1 = 3 * wave if band == 0 else 0.02 * wave
    write_wave(folder / f"tune_{band}_{vtune:g}.txt", {
        "time": t, "outp": 1.1 + wave, "outn": 1.1 - wave, "idd_ma": 7.5,
        "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1,
        "xdut.t2p": VDD + 2 * wave, "xdut.t2n": VDD - 2 * wave,
        "vtune": vtune + 0.5 * ripple * np.cos(2 * np.pi * 2 * freq * t),
    })


def tune_run(folder, ripples, elapsed_s=860.0):
    (folder / "run.sp").write_text(TUNE_DECK)
    (folder / "run.log").write_text(f"Total elapsed time (seconds) = {elapsed_s}\n")
    for (band, vtune), ripple in ripples.items():
        tune_point(folder, band, vtune, ripple)
    for band, vtune in tune.SETTLE_POINTS:
        tune_point(folder, band, vtune, 0.0, stop_ns=tune.SETTLE_MIN_NS)
        (folder / f"tune_{band}_{vtune:g}.txt").rename(folder / f"settle_{band}_{vtune:g}.txt")
        tune_point(folder, band, vtune, ripples[band, vtune])


RIPPLES = {(band, vtune): 0.010 + 0.002 * k for band in (0, 1)
           for k, vtune in enumerate(tune.VTUNE)}


def test_tune_ripple_and_rate(tmp_path, run_post):
    ripples = dict(RIPPLES)
    ripples[1, 0.6] = 0.0712
    tune_run(tmp_path, ripples)
    code, figures, _ = run_post(tune, tmp_path)
    assert code == 0
    assert figures["tune_low_0v2_vtune_ripple_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["tune_low_1v6_vtune_ripple_mv"] == pytest.approx(24.0, abs=0.05)
    assert figures["tune_high_0v6_vtune_ripple_mv"] == pytest.approx(71.2, abs=0.05)
    assert figures["vtune_ripple_max_mv"] == pytest.approx(71.2, abs=0.05)
    assert figures["tune_high_1v6_f_ghz"] == pytest.approx(bands.TYPICAL_GHZ[1][-1], rel=1e-4)
    assert figures["vout_min_mvppd"] == pytest.approx(700, rel=5e-3)
    # 16 points of 70 ns and two of 300 ns in 860 s
    assert figures["tune_run_s_per_ns"] == pytest.approx(0.5, rel=1e-6)


def test_tune_missing_vtune_column(tmp_path, run_post):
    tune_run(tmp_path, RIPPLES)
    path = tmp_path / "tune_0_0.8.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    keep = [k for k, name in enumerate(header) if name != "vtune"]
    np.savetxt(path, data[:, keep], fmt="%.9e", header=" ".join(header[k] for k in keep),
               comments="")
    code, figures, err = run_post(tune, tmp_path)
    assert code == 2 and "vtune" in err and not figures
