import numpy as np
import pytest

from edevo import tune
from edevo.measure import NoTone

FREQ = 3.1e9
STEP = 4e-12


def uneven_grid(stop=14e-9, seed=7):
    # ngspice's time points are not evenly spaced
    steps = STEP * (0.5 + np.random.default_rng(seed).random(int(stop / STEP)))
    return np.concatenate([[0.0], np.cumsum(steps)])


def tank_and_gate(t, ratio, lag=0.4):
    phase = 2 * np.pi * FREQ * t + 0.2
    tank = 0.42 * np.sin(phase)
    gate = ratio * 0.42 * np.sin(phase - lag)
    return tank, gate


def test_known_ratio_of_two_sinusoids():
    t = uneven_grid()
    tank, gate = tank_and_gate(t, 0.85)
    ratio = tune.gate_drive(t, 1.6 + gate, 1.6 - gate, 1.8 + tank, 1.8 - tank)
    assert ratio == pytest.approx(0.85, rel=2e-3)


def test_harmonics_and_offset_do_not_count():
    t = uneven_grid()
    tank, gate = tank_and_gate(t, 0.6)
    third = 0.08 * np.sin(3 * 2 * np.pi * FREQ * t)
    ratio = tune.gate_drive(t, 1.55 + gate + third, 1.62 - gate - third, 1.8 + tank + 0.5 * third,
                            1.8 - tank)
    assert ratio == pytest.approx(0.6, rel=2e-3)


def test_too_few_cycles():
    t = uneven_grid(stop=1e-9)
    tank, gate = tank_and_gate(t, 0.8)
    with pytest.raises(NoTone):
        tune.gate_drive(t, gate, -gate, tank, -tank)
