"""The signal path as scikit-rf two-ports, differential voltages and currents, 100 ohm reference."""

import math

import numpy as np
import skrf as rf

Z_REFERENCE = 100.0
SOURCE_OHMS = 100.0
# off-chip L match of the benches: 2 pF in series with each input, 35 nH with 5.1 ohm across the gates
MATCH_SERIES_F = 2.0e-12
MATCH_SHUNT_H = 35e-9
MATCH_SHUNT_OHMS = 5.1


def frequency(f):
    return rf.Frequency.from_f(np.atleast_1d(np.asarray(f, dtype=float)), unit="hz")


def from_y(f, y11, y12, y21, y22, name):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    y = np.zeros((f.size, 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y11, y12, y21, y22
    return rf.Network(frequency=frequency(f), s=rf.network.y2s(y, Z_REFERENCE), z0=Z_REFERENCE, name=name)


def from_abcd(f, a, b, c, d, name):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    abcd = np.zeros((f.size, 2, 2), dtype=complex)
    abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1] = a, b, c, d
    return rf.Network(frequency=frequency(f), s=rf.network.a2s(abcd, Z_REFERENCE), z0=Z_REFERENCE, name=name)


def shunt(f, y, name):
    one = np.ones(np.size(f))
    return from_abcd(f, one, 0 * one, y * one, one, name)


def match(f):
    w = 2 * math.pi * np.asarray(f, dtype=float)
    series = 2 / (1j * w * MATCH_SERIES_F)
    across = 1 / (MATCH_SHUNT_OHMS + 1j * w * MATCH_SHUNT_H)
    one = np.ones(np.size(f))
    return (from_abcd(f, one, series * one, 0 * one, one, "match series") **
            shunt(f, across, "match shunt"))


def gain_stage(point, f):
    """A transconductor: input admittance, gm into the tank, output admittance, no feedback."""
    return from_y(f, point.interpolate("y_in_gain", f), 0.0, -point.interpolate("gm", f),
                  point.interpolate("y_out_gain", f), "gain stage")


def buffer(point, f):
    y_out = point.interpolate("y_out_buffer", f)
    return from_y(f, point.interpolate("y_in_buffer", f), 0.0, -point.interpolate("a_buffer", f) * y_out,
                  y_out, "buffer")


def tank(point, tail, cap, f):
    return shunt(f, point.shunt(tail, cap, f), f"tank at tail {tail}, cap {cap}")


def load(point, f):
    return shunt(f, point.interpolate("y_load", f), "mixer input")


def core(point, tail, cap, f):
    """The core from its input pins to the buffer outputs, unloaded."""
    network = gain_stage(point, f) ** tank(point, tail, cap, f) ** buffer(point, f)
    network.name = f"limqa core, tail {tail}, cap {cap}, {point.vdd:g} V, {point.temp:g} C"
    return network


def open_voltage_gain(network):
    """v2/v1 with port 1 driven by a voltage and port 2 open: 1/A."""
    return 1 / network.a[:, 0, 0]


def pins_to_output(point, tail, cap, f):
    return open_voltage_gain(core(point, tail, cap, f) ** load(point, f))


def source_to_gates(point, f, source_ohms=SOURCE_OHMS):
    """Gate voltage per volt of source EMF, through the source resistance and the match.

    The match's ABCD gives v1 = A v2 + B i2 and i1 = C v2 + D i2, with i2 = y_gates v2 into
    the gain stage, so v2 / emf = 1 / (A + B y + Rs (C + D y)).
    """
    front = match(f).a
    y_gates = point.interpolate("y_in_gain", f)
    v1_per_v2 = front[:, 0, 0] + front[:, 0, 1] * y_gates
    i1_per_v2 = front[:, 1, 0] + front[:, 1, 1] * y_gates
    return 1 / (v1_per_v2 + source_ohms * i1_per_v2)


def write_touchstone(point, tail, cap, path, f=None):
    """Touchstone file of the core at one code, over the block sweep by default."""
    if f is None:
        f = point.data.freq
    network = core(point, tail, cap, f)
    network.write_touchstone(str(path), skrf_comment=False)
    return network
