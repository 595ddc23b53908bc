import math

import numpy as np
import pytest

from edevo import model
from edevo.wave import MeasureError

BOLTZMANN = 1.380649e-23


# DESCRIBING FUNCTION

def test_linear_capacitor_keeps_its_value():
    assert model.describing_capacitance(lambda v: np.full_like(v, 1.5e-12), 0.7, 0.9) == \
        pytest.approx(1.5e-12, rel=1e-12)


def test_odd_slope_averages_out():
    # A capacitance linear in voltage has the value at the bias point as its large-signal value.
    capacitance = lambda v: 1e-12 * (1 + 0.3 * v)
    assert model.describing_capacitance(capacitance, 0.5, 0.8) == pytest.approx(1.15e-12, rel=1e-9)


def test_step_capacitance_at_its_edge():
    # C switching from 1 to 3 pF at the bias point averages to 2 pF over a symmetric swing.
    step = lambda v: np.where(v > 0.0, 3e-12, 1e-12)
    assert model.describing_capacitance(step, 0.0, 0.5, points=4096) == pytest.approx(2e-12, rel=1e-3)


def test_quadratic_capacitance_by_hand():
    # (1/pi) * integral of (a cos t)^2 sin^2 t = a^2 / 4
    curve = lambda v: 1e-12 * v ** 2
    assert model.describing_capacitance(curve, 0.0, 2.0) == pytest.approx(1e-12, rel=1e-9)


# LEESON

def test_leeson_by_hand():
    # f0 3.125 GHz, Q 7, F 5, 1 mW, 300 K, 1 MHz:
    # 2 F k T / P = 4.1419e-17 and 1 + (f0 / (2 Q df))^2 = 49825.6, so -116.853 dBc/Hz
    level = model.leeson_dbc(3.125e9, 1e6, 7.0, 5.0, 1e-3, 300.0)
    assert level == pytest.approx(-116.853, abs=0.01)


def test_noise_factor_by_hand():
    # 1e-22 A^2/Hz of device noise on 250 ohm at 300 K, where 4kT/R = 6.6271e-23 A^2/Hz
    assert model.noise_factor(1e-22, 250.0, 300.0) == pytest.approx(1 + 1e-22 / 6.6271e-23, rel=1e-4)
    assert model.noise_factor(0.0, 250.0, 300.0) == 1.0
    with pytest.raises(MeasureError):
        model.noise_factor(-1e-22, 250.0, 300.0)


def test_white_term_has_no_flicker_factor():
    # Below the resonator's corner the white term falls exactly 20 dB a decade, at 10 kHz too.
    near = model.leeson_dbc(3.125e9, 1e4, 7.0, 5.0, 1e-3, 300.0)
    far = model.leeson_dbc(3.125e9, 1e5, 7.0, 5.0, 1e-3, 300.0)
    assert near - far == pytest.approx(20.0, abs=1e-6)


def test_leeson_falls_20_db_a_decade():
    near = model.leeson_dbc(3e9, 1e6, 8.0, 3.0, 1e-3, 300.0)
    far = model.leeson_dbc(3e9, 1e7, 8.0, 3.0, 1e-3, 300.0)
    assert near - far == pytest.approx(20.0, abs=0.05)


# FM NOISE OF A VARACTOR GATE RESISTOR

def resistor_node_noise(resistance, capacitance, frequency, temp_k=300.0):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return 4 * BOLTZMANN * temp_k * resistance / (1 + (frequency / corner) ** 2)


def test_fm_term_of_a_100_kohm_gate_resistor():
    # 100 kohm on a 4.4 pF gate node gives 13.9 nV/rtHz at 1 MHz, and at 0.22 GHz/V that is
    # -113.3 dBc/Hz for one node and -107.3 dBc/Hz for four.
    noise = resistor_node_noise(100e3, 4.4e-12, 1e6)
    assert math.sqrt(noise) == pytest.approx(13.9e-9, rel=0.01)
    one = model.fm_dbc(0.22e9, noise, 1e6)
    assert one == pytest.approx(-113.3, abs=0.1)
    assert model.power_sum_dbc([one] * 4) == pytest.approx(-107.3, abs=0.1)


def test_fm_term_of_a_1_mohm_gate_resistor():
    # Ten times the resistance gives a tenth of the filtered noise above the corner.
    strong = model.fm_dbc(0.22e9, resistor_node_noise(100e3, 4.4e-12, 1e6), 1e6)
    weak = model.fm_dbc(0.22e9, resistor_node_noise(1e6, 4.4e-12, 1e6), 1e6)
    assert strong - weak == pytest.approx(9.4, abs=0.2)


def test_fm_term_scales_with_gain_and_offset():
    base = model.fm_dbc(1e8, 1e-16, 1e6)
    assert model.fm_dbc(2e8, 1e-16, 1e6) - base == pytest.approx(6.02, abs=0.01)
    assert model.fm_dbc(1e8, 1e-16, 1e7) - base == pytest.approx(-20.0, abs=1e-9)
    assert base == pytest.approx(10 * math.log10(1e16 * 1e-16 / 2e12), abs=1e-9)


# TANK

def test_resonance_and_inductor_loss():
    assert model.resonance_hz(3.1e-9, 0.8e-12) == pytest.approx(3.1959e9, rel=1e-4)
    # Q of 10 at 3 GHz, as vco_ind writes each half
    assert model.inductor_series_ohm(3.8e-9) == pytest.approx(2 * math.pi * 3e9 * 3.8e-9 / 10)


def test_amplitude_current_and_headroom_limits():
    assert model.tank_amplitude(3e-3, 500.0, 2.0) == pytest.approx(2 / math.pi * 1.5)
    assert model.tank_amplitude(3e-3, 500.0, 0.4) == pytest.approx(0.8)


def test_unparsed_operating_point_fails():
    with pytest.raises(MeasureError):
        model.op_values("no such section\n", "OP_BEGIN")
    with pytest.raises(MeasureError):
        model.op_values("OP_BEGIN\nv(a) = nan\n", "OP_BEGIN")


# 1/F^3 CORNER

def test_corner_where_the_fm_sum_meets_the_white_term():
    # White -100 - 20x and FM -110 - 28.4x dBc/Hz with x = log10(f / 1 MHz) meet at
    # x = -10 / 8.4, so 64.6 kHz, and both lines are straight in log f.
    offsets = np.logspace(3, 8, 11)
    x = np.log10(offsets / 1e6)
    corner = model.corner_offset(offsets, -100 - 20 * x, -110 - 28.4 * x)
    assert corner == pytest.approx(1e6 * 10 ** (-10 / 8.4), rel=1e-9)


def test_corner_outside_the_sweep():
    offsets = np.logspace(3, 8, 11)
    assert model.corner_offset(offsets, np.full(11, -100.0), np.full(11, -120.0)) is None
    assert model.corner_offset(offsets, np.full(11, -100.0), np.full(11, -90.0)) is None
    with pytest.raises(MeasureError):
        model.corner_offset(offsets[::-1], np.zeros(11), np.zeros(11))


def test_fm_term_of_a_tail_current():
    # 10 MHz/mA on 1e-22 A^2/Hz at 1 MHz: 1e10^2 * 1e-22 / 2e12 = 5e-15, so -143.0 dBc/Hz
    assert model.fm_dbc(10e6 / 1e-3, 1e-22, 1e6) == pytest.approx(-143.01, abs=0.01)
    with pytest.raises(MeasureError):
        model.fm_dbc(0.0, 1e-22, 1e6)


# LARGE-SIGNAL CURVE

def test_corrected_curve_follows_the_solves():
    # A bias-point curve 2% high everywhere is pulled onto the solves at the tuning points,
    # and between them by the interpolated ratio.
    curve = [(vt, 2.5e9 * (1 + 0.2 * vt) * 1.02, 0.9, 400.0) for vt in (0.2, 0.3, 0.4)]
    solved = {0.2: (2.5e9 * 1.04, 1.0), 0.4: (2.5e9 * 1.08 * 1.01, 1.2)}
    corrected = model.corrected_curve(curve, solved)
    assert corrected[0][1] == pytest.approx(solved[0.2][0], rel=1e-12)
    assert corrected[2][1] == pytest.approx(solved[0.4][0], rel=1e-12)
    middle = 2.5e9 * 1.06 * 1.02 * (1 / 1.02 + 1.01 / 1.02) / 2
    assert corrected[1][1] == pytest.approx(middle, rel=1e-12)
    assert corrected[1][2] == curve[1][1]
    assert corrected[1][3] == pytest.approx(1.1, rel=1e-12)
    assert corrected[1][4:] == (0.9, 400.0)


def test_carrier_vtune_inside_a_rising_band_only():
    curve = [(vt, 2.3e9 + 0.5e9 * vt) for vt in (0.2, 0.6, 1.0)]
    assert model.carrier_vtune(curve, 2.5e9, 0) == pytest.approx(0.4, rel=1e-12)
    with pytest.raises(MeasureError):
        model.carrier_vtune(curve, 3.0e9, 0)
    with pytest.raises(MeasureError):
        model.carrier_vtune(curve[::-1], 2.5e9, 0)
