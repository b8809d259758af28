from pathlib import Path

import pytest

from limqa import netlist
from limqa.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text, expected", [("14.9", 14.9), ("2.2u", 2.2e-6), ("45f", 45e-15),
                                            ("1meg", 1e6), ("-0.5", -0.5)])
def test_value_numbers(text, expected):
    assert netlist.value(text, {}) == pytest.approx(expected)


def test_value_expression_uses_scope():
    assert netlist.value("{0.29*width}", {"width": 10.0}) == pytest.approx(2.9)


@pytest.mark.parametrize("text", ["abc", "{width*}", "{unknown}", "1.2.3x"])
def test_value_rejects_garbled(text):
    with pytest.raises(NetlistError):
        netlist.value(text, {"width": 1.0})


def test_flatten_carries_instance_parameters():
    subckts = netlist.read_subckts([CASES / "two_level.spice"])
    devices = netlist.transistors(subckts, "top", "xcore", ["tank_p", "tank_n", "vdd", "0"])
    found = {path: (nodes, params) for path, nodes, _, params in devices}
    assert set(found) == {"xcore.xwide.xswitch", "xcore.xnarrow.xswitch", "xcore.xload"}
    nodes, params = found["xcore.xwide.xswitch"]
    assert nodes == {"d": "tank_p", "g": "tank_n", "s": "0", "b": "0"}
    assert params["w"] == pytest.approx(14.9)
    assert params["ad"] == pytest.approx(0.29 * 14.9)
    nodes, params = found["xcore.xnarrow.xswitch"]
    assert nodes["d"] == "tank_n" and nodes["g"] == "tank_p"
    assert params["w"] == pytest.approx(2.0)


def test_flatten_wrong_port_count_fails():
    subckts = netlist.read_subckts([CASES / "two_level.spice"])
    with pytest.raises(NetlistError):
        netlist.transistors(subckts, "top", "xcore", ["tank_p", "tank_n", "vdd"])


def test_stress_pairs_skip_shorted_terminals():
    devices = [("x1", {"d": "a", "g": "a", "s": "0", "b": "0"}, "sky130_fd_pr__nfet_01v8", {})]
    labels = [label for label, _, _ in netlist.stress_pairs(devices)]
    # a diode's drain-source voltage is its gate-source voltage, measured once
    assert labels == ["x1:gs"]


def test_stress_pairs_measure_each_node_pair_once():
    finger = {"d": "a", "g": "b", "s": "0", "b": "0"}
    mirrored = {"d": "0", "g": "b", "s": "a", "b": "0"}
    devices = [("x1", finger, "sky130_fd_pr__nfet_01v8", {}), ("x2", dict(finger), "sky130_fd_pr__nfet_01v8", {}),
               ("x3", mirrored, "sky130_fd_pr__nfet_01v8", {})]
    labels = [label for label, _, _ in netlist.stress_pairs(devices)]
    assert labels == ["x1:gs", "x1:gd", "x1:ds"]
