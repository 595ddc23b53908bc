import math
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * 3e9

# Kit spirals that bracket the tank inductors: (total nH, fF per port, fF across)
IND_03_90 = (1.521, 53.8, 8.337)
IND_05_125 = (5.79, 357.0, 103.1)


def scaled_ff(nh, column):
    share = (nh - IND_03_90[0]) / (IND_05_125[0] - IND_03_90[0])
    return IND_03_90[column] + share * (IND_05_125[column] - IND_03_90[column])


def port_admittance(tmp_path, inductance):
    # p driven, n, centre tap and substrate grounded
    deck = tmp_path / "ind.sp"
    deck.write_text(f"""inductor half at 3 GHz
.include {ROOT / 'build' / 'xschem' / 'vco_ind.spice'}
xl p n ct sub vco_ind l={inductance}
vct ct 0 0
vsub sub 0 0
vn n 0 0
iac 0 p dc 0 ac 1
.control
ac lin 1 3g 3g
let z = v(p)
print real(z) imag(z)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, check=True)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in ("real(z)", "imag(z)"):
            values[parts[0]] = float(parts[1])
    assert set(values) == {"real(z)", "imag(z)"}, result.stdout
    return 1 / complex(values["real(z)"], values["imag(z)"])


def test_inductor_half_q_is_ten_at_3ghz(tmp_path):
    nh = 4.0
    shunt_ff = scaled_ff(nh, 1) + scaled_ff(nh, 2)
    half = 1 / (port_admittance(tmp_path, "4n") - 1j * OMEGA * shunt_ff * 1e-15)
    assert math.isclose(half.imag / half.real, 10.0, rel_tol=1e-3)
    assert math.isclose(half.imag, OMEGA * nh / 2 * 1e-9, rel_tol=1e-3)


def test_winding_capacitance_follows_inductance(tmp_path):
    nh = 3.0
    half = complex(OMEGA * nh / 2 * 1e-9 / 10, OMEGA * nh / 2 * 1e-9)
    shunt_ff = (port_admittance(tmp_path, "3n") - 1 / half).imag / OMEGA * 1e15
    assert math.isclose(shunt_ff, 158.8 + 41.2, rel_tol=2e-3)
    assert math.isclose(scaled_ff(nh, 1) + scaled_ff(nh, 2), 158.8 + 41.2, rel_tol=2e-3)
