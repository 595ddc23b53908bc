import math
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def half_impedance(tmp_path, inductance):
    deck = tmp_path / "ind.sp"
    deck.write_text(f"""inductor half at 3 GHz
.include {ROOT / 'build' / 'xschem' / 'vco_ind.spice'}
xl p n ct vco_ind l={inductance}
vct ct 0 0
rn n 0 1e9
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
    return complex(values["real(z)"], values["imag(z)"])


def test_inductor_half_q_is_ten_at_3ghz(tmp_path):
    z = half_impedance(tmp_path, "4n")
    assert math.isclose(z.imag / z.real, 10.0, rel_tol=1e-3)
    assert math.isclose(z.imag, 2 * math.pi * 3e9 * 2e-9, rel_tol=1e-3)


def test_inductor_value_follows_parameter(tmp_path):
    z = half_impedance(tmp_path, "3n")
    assert math.isclose(z.imag, 2 * math.pi * 3e9 * 1.5e-9, rel_tol=1e-3)
