"""The signal path as scikit-rf two-ports, differential voltages and currents, 100 ohm reference."""

import numpy as np
import skrf as rf

Z_REFERENCE = 100.0
# the source of the benches' match measurement
SOURCE_OHMS = 100.0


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


def gain_stage(point, f):
    """A transconductor: input admittance, gm into the tank, output admittance, no feedback."""
    return from_y(f, point.interpolate("y_in_gain", f), 0.0, -point.interpolate("gm", f),
                  point.interpolate("y_out_gain", f), "gain stage")


def buffer(point, f):
    """Input admittance and gain as measured into the mixer, so the same load gives the same gain back."""
    y_out = point.interpolate("y_out_buffer", f)
    y21 = -point.interpolate("a_buffer", f) * (y_out + point.interpolate("y_load", f))
    return from_y(f, point.interpolate("y_in_buffer", f), 0.0, y21, y_out, "buffer")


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


def source_to_gates(point, f):
    """Gate voltage per volt of EMF from the 100 ohm source, through the benches' own match into the gain stage."""
    return point.interpolate("match", f)


def write_touchstone(point, tail, cap, path, f=None):
    """Touchstone file of the core at one code, over the block sweep by default."""
    if f is None:
        f = point.data.freq
    network = core(point, tail, cap, f)
    network.write_touchstone(str(path), skrf_comment=False)
    return network
