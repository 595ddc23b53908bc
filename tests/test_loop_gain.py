import math

import numpy as np
import pytest

from edevo import bands, loop_gain
from edevo.wave import MeasureError


def tank(frequency, f0, g_loss, g_core, c=1e-12):
    l = 1 / ((2 * math.pi * f0) ** 2 * c)
    omega = 2 * math.pi * frequency
    return g_loss - g_core + 1j * (omega * c - 1 / (omega * l))


def write_sweep(path, frequency, admittance):
    impedance = 1 / admittance
    data = np.column_stack([frequency, frequency, impedance.real, impedance.imag])
    np.savetxt(path, data, fmt="%.9e", header="frequency f zr zi", comments="")


def sweep_pair(folder, band, f0, gain, g_loss=2.5e-3):
    frequency = np.linspace(1.2e9, 4.8e9, 1201)
    write_sweep(folder / f"loop_{band}_0.txt", frequency, tank(frequency, f0, g_loss, gain * g_loss))
    write_sweep(folder / f"loop_{band}_1.txt", frequency, tank(frequency, f0, g_loss, 0.0))


# KNOWN ANSWERS

def test_loop_gain_of_a_parallel_tank():
    frequency = np.linspace(2e9, 4e9, 2001)
    f0, gain = loop_gain.loop_gain(frequency, tank(frequency, 2.7e9, 2.5e-3, 5.5e-3),
                                   tank(frequency, 2.7e9, 2.5e-3, 0.0), (2.5e9, 3.0e9))
    assert f0 == pytest.approx(2.7e9, rel=1e-4)
    assert gain == pytest.approx(2.2, rel=1e-3)


def test_loop_gain_below_one_is_measured():
    frequency = np.linspace(2e9, 4e9, 2001)
    _, gain = loop_gain.loop_gain(frequency, tank(frequency, 2.7e9, 2.5e-3, 1.25e-3),
                                  tank(frequency, 2.7e9, 2.5e-3, 0.0), (2.5e9, 3.0e9))
    assert gain == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("gains", [(2.6, 2.1), (2.1, 2.6)])
def test_worst_core_in_both_orders(tmp_path, run_post, gains):
    sweep_pair(tmp_path, 0, bands.typical_hz(0, 0.2), gains[0])
    sweep_pair(tmp_path, 1, bands.typical_hz(1, 0.2), gains[1])
    code, figures, _ = run_post(loop_gain, tmp_path)
    assert code == 0
    assert figures["loop_gain_low"] == pytest.approx(gains[0], rel=1e-3)
    assert figures["loop_gain_high"] == pytest.approx(gains[1], rel=1e-3)
    assert figures["loop_gain_min"] == pytest.approx(2.1, rel=1e-3)
    assert figures["loop_gain_high_f_ghz"] == pytest.approx(bands.TYPICAL_GHZ[1][0], rel=1e-3)


def test_fastest_mode_is_taken():
    # susceptance crossing upward at 2.6 and 2.9 GHz, conductance more negative at the second
    frequency = np.linspace(2.4e9, 3.1e9, 701)
    ghz = frequency / 1e9
    susceptance = (ghz - 2.6) * (ghz - 2.75) * (ghz - 2.9)
    on = -1e-3 - 1e-2 * (ghz - 2.6) + 1j * susceptance
    off = np.full(frequency.shape, 2.5e-3) + 1j * susceptance
    f0, gain = loop_gain.loop_gain(frequency, on, off, (2.4e9, 3.1e9))
    assert f0 == pytest.approx(2.9e9, rel=1e-4)
    assert gain == pytest.approx(1 + 4e-3 / 2.5e-3, rel=1e-3)


# INPUTS THAT MUST FAIL

def test_resonance_outside_the_window_fails():
    frequency = np.linspace(2e9, 4e9, 2001)
    with pytest.raises(MeasureError, match="no parallel resonance"):
        loop_gain.loop_gain(frequency, tank(frequency, 3.6e9, 2.5e-3, 5e-3),
                            tank(frequency, 3.6e9, 2.5e-3, 0.0), (2.5e9, 3.0e9))


def test_missing_off_sweep_fails(tmp_path, run_post):
    sweep_pair(tmp_path, 0, bands.typical_hz(0, 0.2), 2.5)
    sweep_pair(tmp_path, 1, bands.typical_hz(1, 0.2), 2.5)
    (tmp_path / "loop_1_1.txt").unlink()
    code, figures, err = run_post(loop_gain, tmp_path)
    assert code == 2
    assert "loop_gain_min" not in figures
    assert "not found" in err


def test_truncated_sweep_fails(tmp_path, run_post):
    sweep_pair(tmp_path, 0, bands.typical_hz(0, 0.2), 2.5)
    sweep_pair(tmp_path, 1, bands.typical_hz(1, 0.2), 2.5)
    path = tmp_path / "loop_0_0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:600] + [lines[600][:20]]) + "\n")
    code, figures, _ = run_post(loop_gain, tmp_path)
    assert code == 2
    assert figures == {}
