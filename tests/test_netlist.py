import numpy as np
import pytest

from edevo.netlist import mos_devices, parse, peak_stress
from edevo.wave import MeasureError, read_wave

DECK = """* stress deck
.include cells.spice
vdd vdd 0 1.8
xdut vdd 0 a b pair_top
.control
tran 1p 1n
.endc
.end
"""

CELLS = """* cells
.subckt pair_top vdd vss a b
xp a b s vss half w=2
+ l=0.15
xtail s vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 $ tail
.ends pair_top
.subckt half d g s vss params: w=1
xm d g s vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad='int((nf+1)/2) * w/nf * 0.29' nf = 2
.ends half
"""


def write_deck(tmp_path, cells=CELLS):
    (tmp_path / "cells.spice").write_text(cells)
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    return deck


def test_flatten_names_nodes_as_ngspice(tmp_path):
    devices = mos_devices(write_deck(tmp_path))
    paths = {device.path: device for device in devices}
    assert sorted(paths) == ["xdut.xp.xm", "xdut.xtail"]
    inner = paths["xdut.xp.xm"]
    assert (inner.drain, inner.gate, inner.source, inner.body) == ("a", "b", "xdut.s", "0")
    assert paths["xdut.xtail"].drain == "xdut.s"
    assert mos_devices(write_deck(tmp_path), under="xdut.xp.") == [inner]


def test_control_block_is_not_circuit(tmp_path):
    subcircuits, top = parse(write_deck(tmp_path))
    assert sorted(subcircuits) == ["half", "pair_top"]
    assert not any(line.startswith("tran") for line in top)


def test_port_count_mismatch_fails(tmp_path):
    broken = CELLS.replace("xp a b s vss half", "xp a b s half")
    with pytest.raises(MeasureError, match="3 nodes for half"):
        mos_devices(write_deck(tmp_path, broken))


def test_open_subckt_fails(tmp_path):
    with pytest.raises(MeasureError, match="no .ends"):
        parse(write_deck(tmp_path, CELLS.replace(".ends half\n", "")))


def test_peak_stress_takes_largest_pair_in_both_signs(tmp_path):
    devices = mos_devices(write_deck(tmp_path))
    t = np.linspace(0, 1e-9, 101)
    swing = np.sin(2 * np.pi * 3e9 * t)
    wave = {"time": t, "a": 1.8 + 0.5 * swing, "b": 1.8 - 0.2 * swing,
            "xdut.s": 0.3 + 0 * t}
    peak, device, pair = peak_stress(devices, wave)
    assert peak == pytest.approx(2.3 - 0.3, abs=1e-2)
    assert (device, pair) == ("xdut.xp.xm", "vds")

    # gate far below the drain: |vgd| is the worst, whatever its sign
    wave["b"] = -0.5 + 0 * t
    peak, device, pair = peak_stress(devices, wave)
    assert pair == "vgd" and peak == pytest.approx(2.8, abs=1e-2)


def test_missing_node_fails(tmp_path):
    devices = mos_devices(write_deck(tmp_path))
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="xdut.s"):
        peak_stress(devices, {"time": t, "a": t, "b": t})


def test_repeated_scale_column(tmp_path):
    t = np.linspace(0, 1e-9, 20)
    rows = [" time a time b"] + [f" {x:.6e} {x:.3f} {x:.6e} 0.5" for x in t]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="repeated"):
        read_wave(path)
    wave = read_wave(path, repeated_scale=True)
    assert sorted(wave) == ["a", "b", "time"]
    assert np.allclose(wave["time"], t)

    rows[3] = rows[3].replace(f"{t[2]:.6e} 0.5", "9.0e-9 0.5")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="time columns differ"):
        read_wave(path, repeated_scale=True)
