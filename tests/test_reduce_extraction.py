import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import reduce_extraction

NETLIST = """\
.subckt bank tank_p tank_n gate vss
X0 node_a3__a gate node_b3__b vss sky130_fd_pr__nfet_01v8 w=7.85 l=0.15
X1 vss__t1 vss__t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35
R0 tank_p tank_p__n1 0.5
R1 node_a3__a tank_p__n1 20
R2 vss vss__t1 3
R3 vss__t1 vss__t2 4
R4 gate gate__n1 100
C0 tank_p__n1 vss__t2 1e-15
C1 vss__t1 vss__t2 1e-15
C2 gate__n1 tank_n 2e-15
.ends
"""


def test_keeps_rf_resistors_and_shorts_the_rest():
    out = reduce_extraction.reduce(NETLIST.splitlines())
    text = "\n".join(out)
    assert "R0 tank_p tank_p__n1 0.5" in out
    assert "R1 node_a3__a tank_p__n1 20" in out
    assert "R2" not in text and "R3" not in text and "R4" not in text
    # shorted nets take the port's name, and a capacitor across one net is gone
    assert "C0 tank_p__n1 vss 1e-15" in out
    assert "C1" not in text
    assert "C2 gate tank_n 2e-15" in out


def test_drops_a_device_on_one_net_only():
    out = reduce_extraction.reduce(NETLIST.splitlines())
    assert not any(line.startswith("X1") for line in out)
    assert "X0 node_a3__a gate node_b3__b vss sky130_fd_pr__nfet_01v8 w=7.85 l=0.15" in out


def test_garbled_element_fails():
    with pytest.raises(SystemExit):
        reduce_extraction.reduce(NETLIST.replace("C2 gate__n1", "Q2 gate__n1").splitlines())


def test_small_capacitors_and_resistors_go_only_below_their_bounds():
    out = reduce_extraction.reduce(NETLIST.splitlines(), short_below=0.6, drop_below=1.5e-15)
    text = "\n".join(out)
    assert "R0" not in text
    assert "R1 node_a3__a tank_p 20" in out
    assert "C0" not in text
    assert "C2 gate tank_n 2e-15" in out


def test_merged_net_keeps_its_own_name():
    lines = NETLIST.replace("R4 gate gate__n1 100", "R4 gate__n1 gate 100").splitlines()
    out = reduce_extraction.reduce(lines)
    assert "C2 gate tank_n 2e-15" in out
