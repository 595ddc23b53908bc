import numpy as np
import pytest

from edevo import bands, kvco_fine

STEP = 5e-12


def write_point(folder, band, vtune, freq):
    # The deck stores 16 to 30 ns of each point; tank 1 drives the low band.
    t = 16e-9 + np.arange(int(round(14e-9 / STEP)) + 1) * STEP
    wave = 0.25 * 0.7 * np.sin(2 * np.pi * freq * t + 0.3)
    tank1 = 3 * wave if band == 0 else 0.02 * wave
    columns = {"time": t, "outp": 1.1 + wave, "outn": 1.1 - wave,
               "xdut.t1p": 1.8 + tank1, "xdut.t1n": 1.8 - tank1}
    data = np.column_stack(list(columns.values()))
    np.savetxt(folder / f"kvco_{band}_{vtune:.2f}.txt", data, fmt="%.9e",
               header=" ".join(columns), comments="")


def sweep(folder, steep_low, steep_high, slope_ghz_v=1.1, skip=None):
    """Each band on its typical curve, with one 50 mV segment made steeper than the rest."""
    for band, steep in ((0, steep_low), (1, steep_high)):
        freqs = [bands.typical_hz(band, vtune) for vtune in kvco_fine.VTUNE]
        # Hold every later point off by the extra rise of the steep segment.
        base = (freqs[steep + 1] - freqs[steep]) / kvco_fine.STEP_V
        extra = (slope_ghz_v * 1e9 - base) * kvco_fine.STEP_V
        freqs = [freq + (extra if k > steep else 0.0) for k, freq in enumerate(freqs)]
        for vtune, freq in zip(kvco_fine.VTUNE, freqs):
            if (band, vtune) != skip:
                write_point(folder, band, vtune, freq)


def test_grid():
    assert len(kvco_fine.VTUNE) == 29
    assert kvco_fine.VTUNE[0] == 0.2 and kvco_fine.VTUNE[-1] == 1.6
    assert kvco_fine.VTUNE[13] == 0.85


@pytest.mark.parametrize("steep_low, steep_high", [(0, 27), (27, 0), (13, 9)])
def test_steepest_segment(tmp_path, run_post, steep_low, steep_high):
    sweep(tmp_path, steep_low, steep_high, slope_ghz_v=1.1)
    code, figures, _ = run_post(kvco_fine, tmp_path)
    assert code == 0
    for name, steep in (("low", steep_low), ("high", steep_high)):
        assert figures[f"kvco_fine_{name}_ghz_v"] == pytest.approx(1.1, abs=2e-3)
        assert figures[f"kvco_fine_{name}_from_v"] == pytest.approx(kvco_fine.VTUNE[steep])
        assert figures[f"kvco_fine_{name}_to_v"] == pytest.approx(kvco_fine.VTUNE[steep + 1])
    assert figures["kvco_fine_max_ghz_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["kvco_fine_low_0v20_f_ghz"] == pytest.approx(bands.TYPICAL_GHZ[0][0], rel=1e-4)


def test_coarse_grid_misses_a_steep_step(tmp_path, run_post):
    # A steep 50 mV step inside one 200 mV interval is averaged out on the coarse grid.
    sweep(tmp_path, 14, 14, slope_ghz_v=2.0)
    code, figures, _ = run_post(kvco_fine, tmp_path)
    assert code == 0
    assert figures["kvco_fine_low_ghz_v"] == pytest.approx(2.0, abs=3e-3)
    assert figures["kvco_coarse_low_ghz_v"] < 1.2


def test_missing_point_fails(tmp_path, run_post):
    sweep(tmp_path, 3, 5, skip=(1, 0.85))
    code, figures, err = run_post(kvco_fine, tmp_path)
    assert code == 2
    assert "no waveform for band 1 at vtune 0.85 V" in err
    assert not any(name.startswith("kvco_fine_") and name.endswith("_ghz_v") for name in figures)


def test_point_without_tone_fails(tmp_path, run_post):
    sweep(tmp_path, 3, 5)
    write_point(tmp_path, 0, 0.5, 5.0e9)
    code, figures, err = run_post(kvco_fine, tmp_path)
    assert code == 2
    assert "kvco_0_0.50.txt: no steady output tone" in err
    assert "low 0.50 V" in err
    assert "kvco_fine_max_ghz_v" not in figures
