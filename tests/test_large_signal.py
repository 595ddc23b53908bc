import cmath
import math
import re

import numpy as np
import pytest

from edevo import large_signal
from edevo.model import Setup
from edevo.wave import MeasureError

F0 = 2.5e9
INDUCTANCE = 3e-9
CAPACITANCE = 1e-12
LOSS_S = 2e-3
LIMIT_A = 2.5e-3  # the pair's fundamental current, so the root lies at 1.25 V


def synthetic_admittance(amplitude, frequency):
    # A limiting pair on an LC tank whose capacitance grows with the swing
    capacitance = CAPACITANCE * (1 + 0.05 * amplitude)
    omega = 2 * math.pi * frequency
    return LOSS_S - LIMIT_A / amplitude + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))


ROOT_A = LIMIT_A / LOSS_S
ROOT_F = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE * (1 + 0.05 * ROOT_A)))


def uneven_time(cycles, frequency=F0, seed=3):
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(cycles / frequency / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= cycles / frequency]


# FUNDAMENTAL

def test_fundamental_of_a_distorted_tone():
    t = uneven_time(8.3)
    omega = 2 * math.pi * F0
    signal = (0.3 + 1.2 * np.cos(omega * t + 0.7) + 0.4 * np.cos(3 * omega * t - 0.2)
              + 0.1 * np.cos(2 * omega * t))
    phasor = large_signal.fundamental(t, signal, F0)
    assert abs(phasor) == pytest.approx(1.2, rel=1e-3)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_of_a_sine_lags_by_a_quarter_cycle():
    t = uneven_time(5)
    phasor = large_signal.fundamental(t, 0.5 * np.sin(2 * math.pi * F0 * t), F0)
    assert phasor == pytest.approx(-0.5j, abs=5e-4)


def test_fundamental_uses_the_last_whole_cycles():
    t = uneven_time(6.5)
    omega = 2 * math.pi * F0
    # The first half cycle holds a burst that lies outside the last six whole cycles
    signal = np.cos(omega * t) + np.where(t < 0.4 / F0, 5.0, 0.0)
    assert large_signal.fundamental(t, signal, F0, cycles=6) == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("cycles, frequency, message", [
    (2.5, F0, "whole cycles"),
    (8, -F0, "positive"),
    (8, math.nan, "positive"),
])
def test_fundamental_refuses_short_records_and_bad_frequencies(cycles, frequency, message):
    t = uneven_time(cycles)
    with pytest.raises(MeasureError, match=message):
        large_signal.fundamental(t, np.cos(2 * math.pi * F0 * t), frequency)


def test_fundamental_refuses_more_cycles_than_recorded():
    t = uneven_time(4.5)
    with pytest.raises(MeasureError, match="whole cycles"):
        large_signal.fundamental(t, np.cos(2 * math.pi * F0 * t), F0, cycles=5)


def test_fundamental_refuses_coarse_or_broken_records():
    coarse = np.linspace(0, 8 / F0, 60)
    with pytest.raises(MeasureError, match="too coarse"):
        large_signal.fundamental(coarse, np.cos(2 * math.pi * F0 * coarse), F0)
    t = uneven_time(8)
    signal = np.cos(2 * math.pi * F0 * t)
    signal[100] = math.nan
    with pytest.raises(MeasureError):
        large_signal.fundamental(t, signal, F0)
    with pytest.raises(MeasureError):
        large_signal.fundamental(t[::-1], signal[::-1], F0)
    with pytest.raises(MeasureError):
        large_signal.fundamental(t, signal[:-1], F0)


# SOLVER STEP

def test_one_step_is_exact_when_the_fitted_forms_hold():
    # With a swing-independent capacitance A*Re(Y) and f*Im(Y) are planes in A and f^2
    def admittance(amplitude, frequency):
        omega = 2 * math.pi * frequency
        return LOSS_S - LIMIT_A / amplitude + 1j * (omega * CAPACITANCE - 1 / (omega * INDUCTANCE))

    points = large_signal.design(1.0, 2.8e9, (0.2, 0.02))
    amplitude, frequency = large_signal.linear_root(
        [(a, f, admittance(a, f)) for a, f in points])
    assert amplitude == pytest.approx(ROOT_A, rel=1e-9)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)),
                                      rel=1e-9)


def test_iteration_finds_the_known_root():
    calls = []

    def evaluate(points, iteration):
        calls.append(iteration)
        return [synthetic_admittance(a, f) for a, f in points]

    solution = large_signal.iterate(evaluate, 0.7 * ROOT_A, 1.03 * ROOT_F)
    assert solution.amplitude_v == pytest.approx(ROOT_A, rel=2e-3)
    assert solution.frequency_hz == pytest.approx(ROOT_F, rel=1e-5)
    assert solution.iterations == len(calls) <= large_signal.MAX_ITERATIONS
    assert solution.iterations >= 2


def test_iteration_fails_without_a_root():
    # A passive tank: the conductance never cancels, so the amplitude runs off
    def evaluate(points, iteration):
        return [LOSS_S + 1e-3 * a + 1j * (2 * math.pi * f * CAPACITANCE) for a, f in points]

    with pytest.raises(MeasureError):
        large_signal.iterate(evaluate, 1.0, 3e9)


def test_iteration_refuses_a_short_answer():
    with pytest.raises(MeasureError, match="admittances for"):
        large_signal.iterate(lambda points, iteration: [0j], 1.0, 3e9)


@pytest.mark.parametrize("samples", [
    [(1.0, 3e9, 1j), (1.1, 3e9, 2j)],
    [(1.0, 3e9, 1j), (1.0, 3e9, 1j), (1.0, 3e9, 1j)],
    [(1.0, 3e9, 1j), (1.1, 3e9, complex(math.nan, 0)), (1.0, 3.1e9, 2j)],
    [(1.0, 3e9, 1j), (-1.1, 3e9, 2j), (1.0, 3.1e9, 2j)],
])
def test_linear_root_refuses_garbled_samples(samples):
    with pytest.raises(MeasureError):
        large_signal.linear_root(samples)


# DECK

FLOATING = {
    "xvar1_gph": "vbh", "xvar1_gnh": "vbh", "xvar1_gpl": "vbl", "xvar1_gnl": "vbl",
    "xvar2_gph": "vbh", "xvar2_gnh": "vbh", "xvar2_gpl": "vbl", "xvar2_gnl": "vbl",
    "g2p": "vdd", "g2n": "vdd",
    **{node: "vsw" for pair in large_signal.SWITCH_PAIRS for node in pair},
}


def write_cells(tmp_path, floating=FLOATING):
    resistors = [f"X{index} {node} {bias} vss sky130_fd_pr__res_high_po_0p35 l=50.03"
                 for index, (node, bias) in enumerate(floating.items())]
    (tmp_path / "cells.spice").write_text("\n".join([
        ".subckt vco_core vdd vss vtune iref run run_n lb_on lb_off hb_on hb_off t1p t1n t2p "
        "t2n vbn", *resistors, ".ends vco_core",
        ".subckt vco_ctrl en band run run_n lb_on lb_off hb_on hb_off vdd vss",
        "X0 en vss vss vdd vdd run_n sky130_fd_sc_hd__inv_2", ".ends vco_ctrl", ""]))
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "vco.spice").write_text("\n".join([
        ".subckt vco vdd vss vtune iref en band outp outn",
        "xctrl en band run run_n lb_on lb_off hb_on hb_off vdd vss vco_ctrl",
        "xcore vdd vss vtune iref run run_n lb_on lb_off hb_on hb_off t1p t1n t2p t2n vbn vco_core",
        "xl1 t1p t1n vdd vss vco_ind l=3.8n", ".ends", ""]))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text("\n".join([
        ".subckt bench_fixture vdd vss vtune iref en band outp outn vt_set en_set band_set",
        "rvt vt_set vtune 2k", "xben en_set vss vss vdd vdd en sky130_fd_sc_hd__buf_2", ".ends",
        ""]))
    return Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_bias_nodes_come_from_the_core(tmp_path):
    setup = write_cells(tmp_path)
    assert large_signal.bias_nodes(setup.netlist) == FLOATING


def test_a_floating_node_without_its_resistor_fails(tmp_path):
    setup = write_cells(tmp_path, {node: bias for node, bias in FLOATING.items() if node != "g2n"})
    with pytest.raises(MeasureError, match="g2n"):
        large_signal.bias_nodes(setup.netlist)


@pytest.mark.parametrize("band, conducting", [(0, "xccp_sx"), (1, "xcouplep_sx")])
def test_forced_deck_servos_every_floating_node(tmp_path, band, conducting):
    setup = write_cells(tmp_path)
    deck = large_signal.forced_deck(setup, band, 0.6, [(1.0, 2.5e9), (1.1, 2.6e9)], "probe")
    servos = re.findall(r"^bservo_(\w+) 0 (\S+) i=-([0-9.e-]+)\*v\(hold\)\*v\((\w+)\)", deck, re.M)
    assert sorted(node for node, _, _, _ in servos) == sorted(FLOATING)
    filters = {node: source for node, _, _, source in servos}
    # A conducting switch's two nodes share one filter, an open switch's nodes have their own
    partner = {pair[0]: pair[1] for pair in large_signal.SWITCH_PAIRS}[conducting]
    assert filters[conducting] == filters[partner]
    open_pair = next(pair for pair, on in large_signal.SWITCH_PAIRS.items() if on != band)
    assert filters[open_pair[0]] != filters[open_pair[1]]
    # The core's vdd port is the macro's supply, vddm in the deck
    assert re.search(r"^bsense_g2p \S+ \S+ i=\(v\(xdut\.xcore\.g2p\)\)/1-v\(vddm\)$", deck, re.M)
    assert "vco_ctrl" not in deck.split(".subckt vco_static")[1].split(".ends")[0]
    assert "sky130_fd_sc_hd__buf_2" not in deck
    assert f"vmeter xdut.t{band + 1}p force 0" in deck
    assert "let idel = -i(vmeter)" in deck  # the current that the source delivers into the tank
    levels = dict(re.findall(r"^v(\w+) \1 vss \{(\d)\*vdd\}", deck, re.M))
    assert levels == {"run": "1", "run_n": "0", "lb_on": str(1 - band), "lb_off": str(band),
                      "hb_on": str(band), "hb_off": str(1 - band)}
    assert deck.count("\ntran ") == 2


def test_forced_deck_needs_the_logic_cell(tmp_path):
    setup = write_cells(tmp_path)
    text = setup.netlist.read_text().replace("vco_ctrl", "other_ctrl")
    setup.netlist.write_text(text)
    with pytest.raises(MeasureError, match="vco_ctrl"):
        large_signal.forced_deck(setup, 1, 0.6, [(1.0, 2.5e9)], "probe")


# SOLVES WITHOUT A SIMULATOR

def write_forced(folder, name, points, admittance, amplitude_scale=1.0):
    for index, (amplitude, frequency) in enumerate(points):
        t = np.arange(large_signal.WINDOW_S, large_signal.WINDOW_S + 7 / frequency, 3e-12)
        # The source forces A sin(wt), whose phasor is -jA
        current = (admittance(amplitude, frequency) * -1j * amplitude
                   * np.exp(2j * math.pi * frequency * t)).real
        voltage = amplitude_scale * amplitude * np.sin(2 * math.pi * frequency * t)
        rows = ["time vd idel"] + [f"{a:.12e} {b:.12e} {c:.12e}"
                                   for a, b, c in zip(t, voltage, current)]
        (folder / f"{name}_{index}.txt").write_text("\n".join(rows) + "\n")


def fake_ngspice(admittance, amplitude_scale=1.0):
    def run(folder, name, text):
        values = re.findall(r"alter vamp dc = (\S+)\nalter vfreq dc = (\S+)", text)
        points = [(float(a), float(f) * 1e9) for a, f in values]
        write_forced(folder, name, points, admittance, amplitude_scale)
        return ""
    return run


def test_admittances_read_back_from_forced_runs(tmp_path):
    # Below the root the pair delivers power (Re < 0), above the resonance the tank is
    # capacitive (Im > 0)
    points = [(0.9, 2.7e9), (1.2, 2.9e9)]
    write_forced(tmp_path, "probe", points, synthetic_admittance)
    values = large_signal.admittances(tmp_path, "probe", points)
    for (a, f), value in zip(points, values):
        assert value == pytest.approx(synthetic_admittance(a, f), rel=1e-3, abs=1e-7)
    assert values[0].real < 0 and values[1].imag > 0


def test_admittances_fail_on_missing_or_garbled_files(tmp_path):
    points = [(0.9, 2.7e9)]
    with pytest.raises(MeasureError, match="not found"):
        large_signal.admittances(tmp_path, "probe", points)
    write_forced(tmp_path, "probe", points, synthetic_admittance)
    path = tmp_path / "probe_0.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        large_signal.admittances(tmp_path, "probe", points)


def test_admittances_check_the_forced_amplitude(tmp_path):
    points = [(0.9, 2.7e9)]
    write_forced(tmp_path, "probe", points, synthetic_admittance, amplitude_scale=0.5)
    with pytest.raises(MeasureError, match="forced amplitude"):
        large_signal.admittances(tmp_path, "probe", points)


def test_solve_points_keeps_the_order(tmp_path, monkeypatch):
    setup = write_cells(tmp_path)
    monkeypatch.setattr(large_signal, "ngspice", fake_ngspice(synthetic_admittance))
    points = [(1, 1.0, 1.02 * ROOT_F, 0.8 * ROOT_A), (0, 0.2, 0.98 * ROOT_F, 1.2 * ROOT_A),
              (0, 0.2, ROOT_F, ROOT_A)]
    solutions = large_signal.solve_points(setup, points, workers=2)
    assert len(solutions) == 3
    for solution in solutions:
        assert solution.frequency_hz == pytest.approx(ROOT_F, rel=1e-5)
        assert solution.amplitude_v == pytest.approx(ROOT_A, rel=2e-3)
    decks = sorted(path.name for path in tmp_path.glob("large_*_1_0.txt"))
    assert len(decks) == 3


def test_solve_point_names_the_point_that_failed(tmp_path, monkeypatch):
    setup = write_cells(tmp_path)

    def broken(folder, name, text):
        raise MeasureError(f"{name}.sp: ngspice exited 1")

    monkeypatch.setattr(large_signal, "ngspice", broken)
    with pytest.raises(MeasureError, match="high band at vtune 1.0 V"):
        large_signal.solve_points(setup, [(1, 1.0, 3e9, 1.0)])
