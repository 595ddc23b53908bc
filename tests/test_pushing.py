import math
from pathlib import Path

import numpy as np
import pytest

from edevo import pushing
from edevo.model import Setup
from edevo.measure import rising_crossings
from edevo.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# CENTRAL DIFFERENCE

def quadratic_hz(n):
    # 3.1 GHz, 20 MHz/mA, and a curvature that a one-sided difference would pick up
    return 3.1e9 + 2e10 * n + 5e14 * n ** 2


def test_central_difference_cancels_the_quadratic_term():
    step = 20e-6
    gain = pushing.central_difference(quadratic_hz(step), quadratic_hz(-step), step)
    assert gain == pytest.approx(2e10, rel=1e-9)


def test_central_difference_is_not_twice_or_negated():
    step = 40e-6
    gain = pushing.central_difference(quadratic_hz(step), quadratic_hz(-step), step)
    assert gain == pytest.approx(2e10, rel=0.01)
    assert pushing.central_difference(quadratic_hz(-step), quadratic_hz(step), step) == \
        pytest.approx(-2e10, rel=0.01)


@pytest.mark.parametrize("step", [0.0, -1e-3, math.nan])
def test_central_difference_needs_a_positive_step(step):
    with pytest.raises(MeasureError):
        pushing.central_difference(3.1e9, 3.0e9, step)


@pytest.mark.parametrize("plus, minus", [(math.nan, 3e9), (3e9, math.inf), (None, 3e9)])
def test_central_difference_refuses_missing_frequencies(plus, minus):
    with pytest.raises(MeasureError):
        pushing.central_difference(plus, minus, 1e-3)


# DENSITY AT THE OFFSET

DECADE_GRID = 1e3 * 10 ** (np.arange(51) / 10)  # dec 10 1k 100meg


def flicker(frequency):
    return 3e-16 / frequency ** 0.84


def test_density_at_one_megahertz_on_the_grid():
    value = pushing.density_at(DECADE_GRID, flicker(DECADE_GRID), 1e6)
    assert value == pytest.approx(flicker(1e6), rel=1e-9)


def test_density_between_grid_points_follows_the_power_law():
    value = pushing.density_at(DECADE_GRID, flicker(DECADE_GRID), 1.5e6)
    assert value == pytest.approx(flicker(1.5e6), rel=1e-9)
    # Slope 1 from a decade away reads 1.6 dB high
    assert flicker(1.5e7) * 10 / value == pytest.approx(10 ** 0.16, rel=1e-6)


@pytest.mark.parametrize("offset", [500.0, 2e8, 0.0, math.nan])
def test_density_outside_the_sweep_fails(offset):
    with pytest.raises(MeasureError):
        pushing.density_at(DECADE_GRID, flicker(DECADE_GRID), offset)


def test_density_refuses_a_garbled_sweep():
    density = flicker(DECADE_GRID)
    with pytest.raises(MeasureError):
        pushing.density_at(DECADE_GRID[::-1], density[::-1], 1e6)
    with pytest.raises(MeasureError):
        pushing.density_at(DECADE_GRID, np.where(DECADE_GRID > 1e5, np.nan, density), 1e6)
    with pytest.raises(MeasureError):
        pushing.density_at(DECADE_GRID, density[:-1], 1e6)
    with pytest.raises(MeasureError):
        pushing.density_at(DECADE_GRID, -density, 1e6)


# FREQUENCY BY EDGES

F_TRUE = 3.1234567e9
T = np.arange(0.0, 100e-9, 1e-12)


def legs(offset):
    v = 0.5 * np.sin(2 * math.pi * F_TRUE * T) + offset
    return 0.9 + v / 2, 0.9 - v / 2


def test_constant_offset_keeps_the_frequency():
    vp, vn = legs(0.15)
    assert pushing.frequency_by_edges(T, vp, vn, 20e-9, 100e-9) == pytest.approx(F_TRUE, rel=1e-6)


def test_drifting_offset_cancels_between_the_edges():
    drift = 0.1 * T / T[-1]
    vp, vn = legs(drift)
    v = (vp - vn)[T >= 20e-9]
    t = T[T >= 20e-9]
    rising = rising_crossings(t, v)[1]
    one_edge = (len(rising) - 1) / (rising[-1] - rising[0])
    assert abs(one_edge / F_TRUE - 1) > 1e-5
    assert pushing.frequency_by_edges(T, vp, vn, 20e-9, 100e-9) == pytest.approx(F_TRUE, rel=1e-6)


def test_swapped_legs_give_the_same_frequency():
    vp, vn = legs(0.1 * T / T[-1])
    forward = pushing.frequency_by_edges(T, vp, vn, 20e-9, 100e-9)
    assert pushing.frequency_by_edges(T, vn, vp, 20e-9, 100e-9) == pytest.approx(forward, rel=1e-9)


def test_too_few_cycles_fail():
    vp, vn = legs(0.0)
    with pytest.raises(MeasureError):
        pushing.frequency_by_edges(T, vp, vn, 20e-9, 21e-9)
    with pytest.raises(MeasureError):
        pushing.frequency_by_edges(T, np.full_like(T, 0.9), np.full_like(T, 0.9), 0.0, 100e-9)


def test_garbled_trace_fails():
    vp, vn = legs(0.0)
    vp[5000] = np.nan
    with pytest.raises(MeasureError):
        pushing.frequency_by_edges(T, vp, vn, 0.0, 100e-9)
    with pytest.raises(MeasureError):
        pushing.frequency_by_edges(T, *legs(0.0), 50e-9, 20e-9)


def write_tran(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_frequency_from_a_wrdata_file(tmp_path):
    vp, vn = legs(0.05)
    write_tran(tmp_path / "run.txt", {"time": T, "v(outp)": vp, "v(outn)": vn})
    frequency = pushing.read_frequency(tmp_path, "run", 1, 0.58, (20.0, 100.0))
    assert frequency == pytest.approx(F_TRUE, rel=1e-6)


def test_read_frequency_refuses_the_other_band_and_a_cut_file(tmp_path):
    vp, vn = legs(0.0)
    write_tran(tmp_path / "run.txt", {"time": T, "v(outp)": vp, "v(outn)": vn})
    with pytest.raises(MeasureError):
        pushing.read_frequency(tmp_path, "run", 0, 0.2, (20.0, 100.0))
    text = (tmp_path / "run.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(text[:-1] + [text[-1][:20]]) + "\n")
    with pytest.raises(MeasureError):
        pushing.read_frequency(tmp_path, "cut", 1, 0.58, (20.0, 100.0))
    with pytest.raises(MeasureError):
        pushing.read_frequency(tmp_path, "absent", 1, 0.58, (20.0, 100.0))


# FM LEVEL

def test_fm_level_by_hand():
    # 10 MHz/mA is 1e10 Hz/A: 1e20 * 1e-22 / 2e12 = 5e-15, so -143.01 dBc/Hz
    assert pushing.fm_term(1e10, 1e-22, 1e6) == pytest.approx(-143.0103, abs=0.01)


def test_fm_level_scales_with_gain_squared_and_not_its_sign():
    base = pushing.fm_term(1e10, 1e-22, 1e6)
    assert pushing.fm_term(2e10, 1e-22, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert pushing.fm_term(-1e10, 1e-22, 1e6) == pytest.approx(base, abs=1e-9)


@pytest.mark.parametrize("gain, density", [(1e10, 0.0), (0.0, 1e-22), (math.nan, 1e-22),
                                           (1e10, None)])
def test_fm_level_refuses_empty_inputs(gain, density):
    with pytest.raises(MeasureError):
        pushing.fm_term(gain, density, 1e6)


def test_fm_terms_per_source():
    result = {"tail": pushing.Pushing(1e10, 3.1004e9, 3.0996e9, 20e-6, 50.0)}
    densities = {"tail": (DECADE_GRID, np.full(DECADE_GRID.size, 1e-22))}
    gain, density, level = pushing.fm_terms(result, densities)["tail"]
    assert (gain, density) == (1e10, pytest.approx(1e-22, rel=1e-9))
    assert level == pytest.approx(-143.0103, abs=0.01)
    with pytest.raises(MeasureError):
        pushing.fm_terms(result, {"gate_t1n": densities["tail"]})


# PROBE NETLIST

CORE = """* cells
.subckt vco_core vdd vss vtune iref run run_n lb_on lb_off hb_on hb_off t1p t1n t2p t2n vbn
X7 xtail2b_s vbf s2 vss sky130_fd_pr__nfet_01v8 ad=6.96 pd=49.74 as=6.96 ps=49.74 w=40 l=0.5 nf=5
X12 s2 vbf xtail2_s vss sky130_fd_pr__nfet_01v8 ad=46.4 pd=331.6 as=48.72 ps=348.18
+ w=320 l=0.5 nf=40
X17 xtail1_s vbf s1 vss sky130_fd_pr__nfet_01v8 ad=37.12 pd=265.28 as=34.8 ps=248.7 w=240 l=0.5 nf=30
X42 t2n g2n s2 vss sky130_fd_pr__nfet_01v8 ad=10.56 pd=69.28 as=10.56 ps=69.28 w=64 l=0.15 nf=16
X49 t1p t1n s1 vss sky130_fd_pr__nfet_01v8 ad=10.56 pd=69.28 as=10.56 ps=69.28 w=64 l=0.15 nf=16
X53 t1n t1p s1 vss sky130_fd_pr__nfet_01v8 ad=10.56 pd=69.28 as=10.56 ps=69.28 w=64 l=0.15 nf=16
X57 t2p g2p s2 vss sky130_fd_pr__nfet_01v8 ad=10.56 pd=69.28 as=10.56 ps=69.28 w=64 l=0.15 nf=16
X165 s2 s2 s2 vss sky130_fd_pr__nfet_01v8 ad=1.9 pd=12.95 as=78.28 ps=545.8 w=8 l=0.15 nf=2
X174 s1 s1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.9 pd=12.95 as=59.72 ps=413.16 w=8 l=0.15 nf=2
Cw1 s1 vss 1e-15
.ends vco_core
.subckt vco_ind p n ct sub l=4n
.ends
"""


def test_probe_netlist_breaks_out_the_pins(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    probes = pushing.probe_netlist(tmp_path / "cells.spice", tmp_path / "probe.spice")
    assert sorted(probes[1]) == ["gate_t1n", "gate_t1p", "tail"]
    assert sorted(probes[2]) == ["gate_g2n", "gate_g2p", "tail"]
    assert probes[1]["gate_t1n"].device == "x49"
    assert probes[2]["tail"].fields.endswith("w=320 l=0.5 nf=40")

    lines = (tmp_path / "probe.spice").read_text().splitlines()
    assert "X17 xtail1_s vbf s1_meter vss" in "\n".join(lines)
    assert any(line.startswith("X49 t1p probe_t1n s1 vss") for line in lines)
    assert "vgate_probe_t1n probe_t1n t1n dc {push_gate_t1n}" in lines
    assert "itail_probe2 s2 vss dc {push_tail2}" in lines
    assert "htail_current1 tail1_current vss vtail_meter1 1" in lines
    assert any(line.startswith("X7 xtail2b_s vbf s2 vss") for line in lines)
    assert lines.index(".ends vco_core") > lines.index("* PUSHING PROBES")
    assert ".subckt vco_ind p n ct sub l=4n" in lines


def test_probe_netlist_refuses_a_core_without_its_pair(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE.replace("X53 t1n t1p s1", "X53 t1n t1p s9"))
    with pytest.raises(MeasureError):
        pushing.probe_netlist(tmp_path / "cells.spice", tmp_path / "probe.spice")
    (tmp_path / "other.spice").write_text(CORE.replace("vco_core", "vco_other"))
    with pytest.raises(MeasureError):
        pushing.probe_netlist(tmp_path / "other.spice", tmp_path / "probe.spice")
    with pytest.raises(MeasureError):
        pushing.probe_netlist(tmp_path / "absent.spice", tmp_path / "probe.spice")


def test_one_probe_set_at_a_time(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    probes = pushing.probe_netlist(tmp_path / "cells.spice", tmp_path / "probe.spice")
    line = pushing.probe_values(probes, "push_gate_g2p", -0.01)
    values = dict(item.split("=") for item in line.split()[1:])
    assert len(values) == 6
    assert {key: float(value) for key, value in values.items() if float(value)} == \
        {"push_gate_g2p": -0.01}
    with pytest.raises(MeasureError):
        pushing.probe_values(probes, "push_tail3", 1e-5)


# DECKS AND RUNS

def test_start_lines_come_from_the_tune_bench():
    lines = pushing.start_lines(ROOT)
    assert sum(line.lower().startswith("ikick") for line in lines) == 2
    assert any("trrandom" in line for line in lines)
    assert any(line.lower().startswith(".model hold_switch") for line in lines)
    with pytest.raises(MeasureError):
        pushing.start_lines(ROOT / "absent")


def test_run_time_is_read_or_fails():
    assert pushing.run_seconds("x\nTotal elapsed time (seconds) = 27.125 \n") == \
        pytest.approx(27.125)
    with pytest.raises(MeasureError):
        pushing.run_seconds("Total CPU time = 30.0")


def test_run_decks_refuses_shared_names_and_no_workers(tmp_path):
    with pytest.raises(MeasureError):
        pushing.run_decks(tmp_path, [("a", ""), ("a", "")])
    with pytest.raises(MeasureError):
        pushing.run_decks(tmp_path, [("a", "")], workers=0)


def test_noise_sweep_must_hold_the_offsets():
    pushing._check_sweep(DECADE_GRID, "sweep")
    with pytest.raises(MeasureError):
        pushing._check_sweep(DECADE_GRID[DECADE_GRID >= 1e5], "sweep")
    with pytest.raises(MeasureError):
        pushing._check_sweep(DECADE_GRID[DECADE_GRID <= 1e6], "sweep")


def test_pushing_refuses_bad_requests_before_any_run(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)
    with pytest.raises(MeasureError):
        pushing.measure_pushing(setup, 0, 0.59, {"tail": 0.0}, sources=["tail"])
    with pytest.raises(MeasureError):
        pushing.measure_pushing(setup, 1, 0.58, sources=["gate_t1n"])
    with pytest.raises(MeasureError):
        pushing.measure_pushing(setup, 1, 0.58, window_ns=(80.0, 160.0))
    assert not list(tmp_path.glob("*.sp"))
