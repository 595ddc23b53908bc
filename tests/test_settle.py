import numpy as np
import pytest

from edevo import bands, tune
from edevo.wave import MeasureError
from test_benches import TUNE_DECK as DECK

STEP = 4e-12
VDD = 1.8
LOW, HIGH = tune.SETTLE_POINTS
START, STOP = (value * 1e-9 for value in tune.WINDOW_NS)


def grid(start, stop):
    return start + np.arange(int(round((stop - start) / STEP)) + 1) * STEP


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([np.broadcast_to(columns[name], columns["time"].shape) for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def long_record(freq, amplitude, stop=300e-9, freq_end=None, amplitude_end=None,
                change=(STOP + 10e-9, STOP + 70e-9)):
    # Frequency and amplitude ramp linearly between the change times and hold before and after.
    t = grid(START, stop)
    ramp = np.clip((t - change[0]) / (change[1] - change[0]), 0, 1)
    f = freq + ((freq if freq_end is None else freq_end) - freq) * ramp
    a = amplitude + ((amplitude if amplitude_end is None else amplitude_end) - amplitude) * ramp
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return t, a * np.sin(phase + 0.3)


def settle_file(path, band, vtune, freq_scale=1.0, swing_scale=1.0, stop=300e-9, tank1_hz=None,
                drop=()):
    freq = bands.typical_hz(band, vtune)
    t, wave = long_record(freq, 0.35, stop, freq * freq_scale, 0.35 * swing_scale)
    tank1 = 3 * wave if band == 0 else 0.02 * wave
    if tank1_hz is not None:
        tank1 = 0.6 * np.sin(2 * np.pi * tank1_hz * t)
    columns = {"time": t, "outp": 1.1 + wave, "outn": 1.1 - wave,
               "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1}
    write_wave(path, {name: value for name, value in columns.items() if name not in drop})


def short_file(path, band, vtune):
    t = grid(START, STOP)
    freq = bands.typical_hz(band, vtune)
    wave = 0.35 * np.sin(2 * np.pi * freq * t + 0.3)
    tank1 = 3 * wave if band == 0 else 0.02 * wave
    write_wave(path, {
        "time": t, "outp": 1.1 + wave, "outn": 1.1 - wave, "idd_ma": 7.5,
        "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1,
        "xdut.t2p": VDD + 2 * wave, "xdut.t2n": VDD - 2 * wave, "vtune": vtune,
    })


def bench_folder(folder, settle=None, elapsed_s=1720.0):
    settle = settle or {}
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log").write_text(f"Total elapsed time (seconds) = {elapsed_s}\n")
    for band in (0, 1):
        for vtune in tune.VTUNE:
            short_file(folder / f"tune_{band}_{vtune:g}.txt", band, vtune)
    for band, vtune in tune.SETTLE_POINTS:
        settle_file(folder / f"settle_{band}_{vtune:g}.txt", band, vtune,
                    **settle.get((band, vtune), {}))


def as_wave(t, v):
    return {"time": t, "outp": 1.1 + v, "outn": 1.1 - v}


# DRIFT

def test_drift_known_fall():
    t, v = long_record(3.0e9, 0.35, freq_end=3.0e9 * (1 - 1e-3), amplitude_end=0.35 * 1.02)
    freq_pct, swing_pct = tune.drift(as_wave(t, v))
    assert freq_pct == pytest.approx(-0.1, abs=2e-4)
    assert swing_pct == pytest.approx(2.0, abs=0.02)


def test_drift_sign_follows_the_tone():
    t, v = long_record(2.3e9, 0.4, freq_end=2.3e9 * (1 + 4e-4), amplitude_end=0.4 * 0.99)
    freq_pct, swing_pct = tune.drift(as_wave(t, v))
    assert freq_pct == pytest.approx(0.04, abs=2e-4)
    assert swing_pct == pytest.approx(-1.0, abs=0.02)


def test_drift_steady_tone_is_zero():
    t, v = long_record(3.2e9, 0.35)
    freq_pct, swing_pct = tune.drift(as_wave(t, v))
    assert abs(freq_pct) < 2e-4 and abs(swing_pct) < 0.02


def test_drift_short_record_fails():
    t, v = long_record(3.0e9, 0.35, stop=200e-9)
    with pytest.raises(MeasureError, match="long run needs 300 ns"):
        tune.drift(as_wave(t, v))


def test_drift_record_after_window_fails():
    t, v = long_record(3.0e9, 0.35)
    keep = t >= START + 4e-9
    with pytest.raises(MeasureError, match="not the window"):
        tune.drift(as_wave(t[keep], v[keep]))


def test_drift_window_without_tone_fails():
    t, _ = long_record(3.0e9, 0.35)
    with pytest.raises(MeasureError):
        tune.drift(as_wave(t, np.zeros_like(t)))


# BENCH FIGURES

def test_settle_figures(tmp_path, run_post):
    bench_folder(tmp_path, {LOW: {"freq_scale": 1 - 3e-4, "swing_scale": 0.98},
                            HIGH: {"freq_scale": 1 + 2e-4, "swing_scale": 1.01}})
    code, figures, _ = run_post(tune, tmp_path)
    assert code == 0
    assert figures["settle_low_drift_pct"] == pytest.approx(-0.03, abs=2e-4)
    assert figures["settle_high_drift_pct"] == pytest.approx(0.02, abs=2e-4)
    assert figures["settle_low_swing_drift_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["settle_high_swing_drift_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["settle_drift_max_pct"] == pytest.approx(0.03, abs=2e-4)
    expected_ghz = bands.typical_hz(*HIGH) * 1.0002e-9
    assert figures["settle_high_f_ghz"] == pytest.approx(expected_ghz, rel=1e-5)
    # 16 points of 70 ns and two of 300 ns in 1720 s
    assert figures["tune_run_s_per_ns"] == pytest.approx(1.0, rel=1e-3)


def test_settle_low_band_must_follow_tank1(tmp_path, run_post):
    bench_folder(tmp_path, {LOW: {"tank1_hz": 2.0e9}})
    code, figures, err = run_post(tune, tmp_path)
    assert code == 0
    assert "does not follow tank 1" in err
    assert "settle_low_drift_pct" not in figures and "settle_drift_max_pct" not in figures
    assert "settle_high_drift_pct" in figures


def test_settle_missing_file_fails(tmp_path, run_post):
    bench_folder(tmp_path)
    (tmp_path / f"settle_{HIGH[0]}_{HIGH[1]:g}.txt").unlink()
    code, figures, err = run_post(tune, tmp_path)
    assert code == 2 and "no waveform for band 1" in err and not figures


def test_settle_missing_column_fails(tmp_path, run_post):
    bench_folder(tmp_path, {LOW: {"drop": ("xdut.t1n",)}})
    code, figures, err = run_post(tune, tmp_path)
    assert code == 2 and "xdut.t1n" in err and not figures


def test_settle_short_run_fails(tmp_path, run_post):
    bench_folder(tmp_path, {HIGH: {"stop": 150e-9}})
    code, figures, err = run_post(tune, tmp_path)
    assert code == 2 and "long run needs" in err and not figures


def test_settle_garbled_file_fails(tmp_path, run_post):
    bench_folder(tmp_path)
    path = tmp_path / f"settle_{LOW[0]}_{LOW[1]:g}.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(lines[5000].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run_post(tune, tmp_path)
    assert code == 2 and "not finite" in err and not figures
