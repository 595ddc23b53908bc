import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "xschem_params.py"
spec = importlib.util.spec_from_file_location("xschem_params", SCRIPT)
xschem_params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xschem_params)

SYMBOL = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1 w=4 count=6"\n}\n'
NETLIST = "** comment\n.subckt vco_pair dp dn gp gn s vss\nxmp dp gp s vss nfet w={w*count}\n.ends\n"


def test_defaults_go_on_the_subckt_line():
    parameters = xschem_params.template(SYMBOL)
    assert parameters == [("w", "4"), ("count", "6")]
    text = xschem_params.add_parameters(NETLIST, "vco_pair", parameters)
    assert ".subckt vco_pair dp dn gp gn s vss w=4 count=6\n" in text


def test_parameter_set_twice_or_missing_cell_fails():
    with pytest.raises(ValueError, match="already sets w"):
        xschem_params.add_parameters(NETLIST.replace("vss\n", "vss w=2\n", 1), "vco_pair", [("w", "4")])
    with pytest.raises(ValueError, match="found 0"):
        xschem_params.add_parameters(NETLIST, "vco_tail", [("count", "30")])
