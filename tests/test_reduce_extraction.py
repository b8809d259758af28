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


FINGERS = """\
.subckt pair tank_p tank_n common vss
X0 tank_n tank_p common vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.2 ps=1.5 w=1 l=0.35
X1 common tank_p tank_n vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.29 ps=2.58 w=1 l=0.35
X2 tank_p tank_n common vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X3 tank_n tank_p common vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.35
X4 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X5 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
"""


def test_parallel_fingers_become_one_instance_with_their_count():
    out = reduce_extraction.merge_fingers(FINGERS.splitlines())
    devices = [line for line in out if line.startswith("X")]
    # X1 is X0 with drain and source swapped, so it joins X0 with its junctions swapped back
    assert devices[0] == ("X0 tank_n tank_p common vss sky130_fd_pr__nfet_01v8 l=0.35 w=1 "
                          "ad=0.29 as=0.2 pd=2.58 ps=1.5 m=2 mult=2")
    # the other half of the pair, a wider finger and the capacitors stay as they are
    assert [line.split()[0] for line in devices] == ["X0", "X2", "X3", "X4", "X5"]
    assert "m=" not in devices[1] and "m=" not in devices[2]


LADDER = """\
.subckt stage in_p vss
R0 in_p in_p__n1 10
R1 in_p__n1 in_p__t1 20
R2 in_p__n1 in_p__t2 60
C0 in_p__t2 vss 1e-15
X0 drain in_p__t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
X1 drain in_p__t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25
.ends
"""


def test_lumped_net_keeps_its_effective_series_resistance():
    out = reduce_extraction.lump(LADDER.splitlines(), ["in_p"])
    # half an ampere a gate: 10 ohm carries 1 A, 20 and 60 ohm 0.5 A each
    (resistor,) = [line for line in out if line.startswith("R")]
    name, a, b, ohms = resistor.split()
    assert (a, b) == ("in_p", "in_p__lumped")
    assert float(ohms) == pytest.approx(10 + 0.25 * 20 + 0.25 * 60)
    assert "C0 in_p__lumped vss 1e-15" in out
    merged = reduce_extraction.merge_fingers(out)
    assert [line for line in merged if line.startswith("X")] == [
        "X0 drain in_p__lumped vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=1 ad=0 as=0 pd=0 ps=0 m=2 mult=2"]


def test_lumped_net_without_a_port_fails():
    with pytest.raises(SystemExit):
        reduce_extraction.lump(LADDER.replace("R0 in_p in_p__n1", "R0 in_p__n0 in_p__n1").splitlines(), ["in_p"])
