import math

import numpy as np
import pytest

from edevo import bands, mode
from edevo.wave import MeasureError
from test_benches import logic

STEP = 5e-12
VDD = 1.8
EVENTS = (5e-9, 180e-9, 355e-9, 500e-9)
REST = 1.13  # reference node, V
SENSITIVITY = 2.5  # per volt, from the operating points below
DROP = 0.2  # across each running tail's source resistor, V
DELAY = 0.1e-9  # from a pin's edge to the tail switches

# (tail, event index): (share of the final current missing at the event, time constant)
RELAXATION = {
    ("tail2", 0): (1.0, 10e-9),
    ("tail1", 1): (1.0, 6e-9),
    ("tail2", 1): (0.02, 8e-9),
    ("tail2b", 1): (1.0, 12e-9),
    ("tail2", 2): (0.03, 5e-9),
}


def grid(start, stop, step=STEP):
    return start + np.arange(int(round((stop - start) / step)) + 1) * step


def write_operating_points(folder, skip=()):
    for band in mode.BAND_NAMES:
        for step, sign in (("up", 1), ("down", -1)):
            name = f"mode_op_{band}_{step}.txt"
            if name in skip:
                continue
            gate = REST + sign * 4e-3
            drop = DROP * (1 + sign * SENSITIVITY * 4e-3)
            lines = [f"v({mode.CORE}.vbf) = {gate:.7e}"]
            for tail in mode.TAILS:
                running = tail == "tail2" or band == "low"
                lines.append(f"v({mode.node(tail, 's')}) = {(drop + 0.05) if running else 0.9:.7e}")
                lines.append(f"v({mode.node(tail, 'x')}) = {0.05 if running else 0.9:.7e}")
            (folder / name).write_text("\n".join(lines) + "\n")


def mode_run(folder, offset_v=0.0, ripple=0.05, skip=()):
    """A mode record whose tail currents relax as in RELAXATION, with the filter offset_v below rest."""
    t = grid(0.0, 650e-9)
    en_on, band_low, band_high, en_off = EVENTS
    high, low = bands.typical_hz(1, 0.9), bands.typical_hz(0, 0.9)
    freq = np.where((t >= band_low) & (t < band_high), low, high)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)))
    amplitude = np.where((t > en_on + 2e-9) & (t < en_off), 0.2, 0.0)
    wave = amplitude * np.sin(phase)
    tank1 = np.where((t >= band_low) & (t < band_high), 3 * wave, 0.0)
    record = {
        "time": t, "vdd": VDD, "vtune": 0.9,
        "en": logic(t, [en_on, en_off]), "band": logic(t, [band_low, band_high], start_high=True),
        "outp": 1.0 + wave, "outn": 1.0 - wave, "xdut.t1p": VDD + tank1, "xdut.t1n": VDD - tank1,
        "idd_ua": np.where((t > en_on) & (t < en_off), 5000.0, 15.0),
        mode.REFERENCE: REST, f"{mode.CORE}.vbf": REST - offset_v,
    }

    # Each running tail carries a ripple at twice the tone, which whole cycles average out.
    starts, stops = EVENTS[:3], EVENTS[1:]
    for tail in mode.TAILS:
        drop = np.zeros(t.size)
        for index, (start, stop) in enumerate(zip(starts, stops)):
            if (tail, index) not in RELAXATION:
                continue
            missing, tau = RELAXATION[tail, index]
            inside = (t >= start + DELAY) & (t < stop + DELAY)
            drop[inside] = DROP * (1 - missing * np.exp(-(t[inside] - start - DELAY) / tau))
        drop *= 1 + ripple * np.sin(2 * phase)
        record[mode.node(tail, "s")] = 0.05 + drop
        record[mode.node(tail, "x")] = 0.05

    names = list(record)
    data = np.column_stack([np.broadcast_to(record[name], t.shape) for name in names])
    np.savetxt(folder / "mode.txt", data, fmt="%.9e", header=" ".join(names), comments="")
    write_operating_points(folder, skip)


def settle_ns(missing, tau_ns, correction=0.0):
    # The current relaxes from (1 - missing) of its end value to the end value, and the final
    # value lies correction above the end value.
    return tau_ns * math.log(missing / (1 - (1 - mode.TAIL_TOL) * (1 + correction)))


# MOVING MEAN AND BAND

def test_moving_mean_of_whole_cycles_removes_the_ripple():
    t = grid(0.0, 20e-9, 4e-12)
    freq = 3.1e9
    x = 0.2 + 0.03 * np.sin(2 * np.pi * freq * t + 0.4) + 0.01 * np.sin(4 * np.pi * freq * t)
    window = 6 / freq
    times, means = mode.moving_mean(t, x, 1e-9, 19e-9, window)
    assert times[0] == pytest.approx(1e-9 + 0.5 * window, abs=4e-12)
    assert times[-1] == pytest.approx(19e-9 - 0.5 * window, abs=4e-12)
    assert np.max(np.abs(means / 0.2 - 1)) < 2e-4


def test_moving_mean_needs_a_whole_window():
    t = grid(0.0, 20e-9, 4e-12)
    with pytest.raises(MeasureError, match="shorter"):
        mode.moving_mean(t, np.ones(t.size), 10e-9, 11e-9, 2e-9)


def test_average_window_is_whole_cycles():
    assert mode.average_window(None) == pytest.approx(2e-9)
    tone = type("Tone", (), {"freq_hz": 2.5e9})()
    assert mode.average_window(tone) == pytest.approx(5 / 2.5e9)
    tone.freq_hz = 3.3e9
    assert mode.average_window(tone) * 3.3e9 == pytest.approx(7)


def test_relaxing_current_reads_its_time_constant():
    t = grid(0.0, 175e-9, 4e-12)
    drop = 0.2 * (1 - 0.5 * np.exp(-t / 10e-9)) * (1 + 0.05 * np.sin(2 * np.pi * 6e9 * t))
    seconds, correction = mode.tail_settle(t, drop, 0.0, 175e-9, 6 / 3e9, SENSITIVITY, 0.0)
    assert correction == 0.0
    assert seconds * 1e9 == pytest.approx(settle_ns(0.5, 10.0), abs=0.1)


def test_filter_offset_moves_the_final_current():
    t = grid(0.0, 175e-9, 4e-12)
    drop = 0.2 * (1 - 0.5 * np.exp(-t / 10e-9))
    seconds, correction = mode.tail_settle(t, drop, 0.0, 175e-9, 2e-9, SENSITIVITY, 2e-3)
    assert correction == pytest.approx(0.005)
    assert seconds * 1e9 == pytest.approx(settle_ns(0.5, 10.0, 0.005), abs=0.1)


def test_current_that_never_enters_the_band_has_no_time():
    t = grid(0.0, 175e-9, 4e-12)
    drop = 0.2 * (1 - 0.5 * np.exp(-t / 10e-9))
    seconds, correction = mode.tail_settle(t, drop, 0.0, 175e-9, 2e-9, SENSITIVITY, 6e-3)
    assert seconds is None and correction == pytest.approx(0.015)

    # A steady ramp enters the band where its mean is 1% below the last window's mean.
    for rise in (0.02, 0.05):
        ramp = 0.2 * (1 + rise * t / 175e-9)
        seconds, _ = mode.tail_settle(t, ramp, 0.0, 175e-9, 2e-9, SENSITIVITY, 0.0)
        final = 1 + rise * 174 / 175
        expected_ns = 175 * ((1 - mode.TAIL_TOL) * final - 1) / rise
        assert seconds * 1e9 == pytest.approx(expected_ns, abs=0.05)


def test_enters_band_at_once_and_not_at_all():
    times = np.linspace(0, 10, 11)
    assert mode.enters_band(times, np.full(11, 1.005), 1.0) == 0.0
    assert mode.enters_band(times, np.full(11, 1.02), 1.0) is None
    with pytest.raises(MeasureError):
        mode.enters_band(times, np.zeros(11), 0.0)


# OPERATING POINTS

def test_gate_sensitivity(tmp_path):
    write_operating_points(tmp_path)
    up = mode.read_operating_point(tmp_path / "mode_op_low_up.txt")
    down = mode.read_operating_point(tmp_path / "mode_op_low_down.txt")
    for tail in mode.TAILS:
        assert mode.gate_sensitivity(up, down, tail) == pytest.approx(SENSITIVITY, rel=1e-6)

    up = mode.read_operating_point(tmp_path / "mode_op_high_up.txt")
    down = mode.read_operating_point(tmp_path / "mode_op_high_down.txt")
    with pytest.raises(MeasureError, match="off"):
        mode.gate_sensitivity(up, down, "tail1")
    with pytest.raises(MeasureError, match="vbf moves"):
        mode.gate_sensitivity(up, up, "tail2")


def test_operating_point_errors(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        mode.read_operating_point(tmp_path / "missing.txt")
    path = tmp_path / "bad.txt"
    path.write_text(f"v({mode.CORE}.vbf) = nan?\n")
    with pytest.raises(MeasureError, match="reads"):
        mode.read_operating_point(path)
    path.write_text(f"v({mode.CORE}.vbf) = 1.1\n")
    with pytest.raises(MeasureError, match="has no"):
        mode.gate_sensitivity(mode.read_operating_point(path), mode.read_operating_point(path),
                              "tail2")


# WHOLE BENCH

def test_tail_figures(tmp_path, run_post):
    mode_run(tmp_path)
    code, figures, err = run_post(mode, tmp_path)
    assert code == 0, err
    for key, (missing, tau) in RELAXATION.items():
        tail, index = key
        label = ("en_on", "band_low", "band_high")[index]
        expected_ns = DELAY * 1e9 + settle_ns(missing, tau * 1e9)
        assert figures[f"{tail}_{label}_settle_ns"] == pytest.approx(expected_ns, abs=0.1)
        assert figures[f"{tail}_{label}_correction_pct"] == 0.0
    assert figures["tail_settle_ns"] == pytest.approx(DELAY * 1e9 + settle_ns(1.0, 12.0), abs=0.1)
    assert figures["tail2_sens_high_pct_mv"] == pytest.approx(SENSITIVITY / 10, abs=1e-4)
    assert figures["vbf_offset_band_low_mv"] == 0.0
    assert figures["mode_en_on_settle_ns"] < 5.0
    assert "off_ua" in figures
    # tail1 and tail2b are idle after en rises and in the high band, and every tail with en low
    idle = [name for name in figures if name.startswith("idle_tail") and name.count("_") > 3]
    assert len(idle) == 2 * (2 + 2 + 3)
    assert figures["idle_tail_min_v"] <= figures["idle_tail_max_v"]


def test_filter_offset_in_the_bench(tmp_path, run_post):
    mode_run(tmp_path, offset_v=2e-3)
    code, figures, _ = run_post(mode, tmp_path)
    assert code == 0
    assert figures["vbf_offset_en_on_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["tail2_en_on_correction_pct"] == pytest.approx(0.5, abs=1e-3)
    expected_ns = DELAY * 1e9 + settle_ns(1.0, 10.0, 0.005)
    assert figures["tail2_en_on_settle_ns"] == pytest.approx(expected_ns, abs=0.1)


def test_unsettled_tail_gives_no_figure(tmp_path, run_post):
    mode_run(tmp_path, offset_v=5e-3)
    code, figures, err = run_post(mode, tmp_path)
    assert code == 0
    assert figures["tail2_band_high_correction_pct"] == pytest.approx(1.25, abs=1e-3)
    assert not any(name.endswith("_settle_ns") and name.startswith("tail") for name in figures)
    assert "tail2_band_high: not within 1%" in err
    assert "5 of 5 tail currents not settled" in err
    assert "settle_ns" in figures


def test_missing_operating_point(tmp_path, run_post):
    mode_run(tmp_path, skip=("mode_op_low_up.txt",))
    code, figures, err = run_post(mode, tmp_path)
    assert code == 0
    assert "operating point not found" in err
    assert not any(name.startswith(("tail", "vbf")) for name in figures)
    assert "settle_ns" in figures and "off_ua" in figures
