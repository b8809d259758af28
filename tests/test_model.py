import math

import numpy as np
import pytest

from limqa.measure import Resonance
from limqa.model import Model, bracket, network
from limqa.model.blocks import CAP_REFERENCE, F_POINT, BlockData, by_code, read
from limqa.model.tank import L_TANK, R_COIL, Point
from limqa.spice import SimError

FREQ = np.linspace(700e6, 1150e6, 91)
W = 2 * math.pi * FREQ
W_POINT = 2 * math.pi * F_POINT
STEP = 57e-6          # slice LSB
C_SHUNT = 1.08e-12    # everything but the coil, differential
G_SHUNT = 20e-6
SATURATION = 355e-6   # half the tail current of every slice
V_KNEE = 0.2


def synthetic(g_rest=0.0, c_rest=0.0, gm=3e-3, temp=27.0):
    """Block data whose tank is G_SHUNT + jw C_SHUNT with the coil, and slices of exactly STEP a code."""
    codes = np.arange(32)
    y_negm = -STEP * codes + 1j * W_POINT * 1e-15 * codes
    y_bank = np.full(16, 1j * W_POINT * 0.5e-12) + 1j * W_POINT * 0.02e-12 * np.arange(16)
    coil = 1 / (R_COIL + 1j * W * L_TANK)
    # gain stage and buffer load the tank with nothing, so the core is coil, slices at 0, bank and rest
    y_core = (coil + G_SHUNT + 1j * W * (C_SHUNT - 0.5e-12 - 0.02e-12 * CAP_REFERENCE) +
              y_bank[CAP_REFERENCE].real + 1j * W * (y_bank[CAP_REFERENCE].imag / W_POINT) +
              g_rest + 1j * W * c_rest)
    swing = np.linspace(-1.6, 1.6, 321)
    return BlockData(
        vdd=1.8, temp=temp, freq=FREQ, y_core=y_core,
        gm=np.full(FREQ.size, gm, dtype=complex), y_in_gain=np.full(FREQ.size, 1e-4 + 0j),
        y_out_gain=np.zeros(FREQ.size, dtype=complex), match=np.ones(FREQ.size, dtype=complex),
        a_buffer=np.ones(FREQ.size, dtype=complex), y_in_buffer=np.zeros(FREQ.size, dtype=complex),
        y_out_buffer=np.full(FREQ.size, 1e3 + 0j), y_load=np.zeros(FREQ.size, dtype=complex),
        y_negm=y_negm, y_bank=y_bank,
        noise_gain=np.full(FREQ.size, 2e-11), noise_source=np.full(FREQ.size, 1e-11),
        noise_negm=np.sqrt(codes * 1e-24), additivity=np.zeros(2),
        swing=swing, current=-SATURATION * np.tanh(swing / V_KNEE))


def shunt_resonance(g, c, r=R_COIL, inductance=L_TANK):
    """Closed form of L C s^2 + (R C + G L) s + (1 + G R) = 0."""
    a0 = (1 + g * r) / (inductance * c)
    a1 = (r * c + g * inductance) / (inductance * c)
    return math.sqrt(a0) / (2 * math.pi), math.sqrt(a0) / a1


# tank and poles

def test_rest_is_what_the_core_holds_beyond_its_blocks():
    point = Point(synthetic(g_rest=15e-6, c_rest=30e-15))
    assert point.g_rest == pytest.approx(G_SHUNT + 15e-6, rel=1e-6)
    assert point.c_rest == pytest.approx(C_SHUNT - 0.5e-12 - 0.02e-12 * CAP_REFERENCE + 30e-15, rel=1e-6)
    assert point.rest_error < 1e-9


def test_pole_pair_matches_the_closed_form():
    point = Point(synthetic())
    g = G_SHUNT
    c = C_SHUNT
    f0, q = shunt_resonance(g, c)
    resonance = point.resonance(0, CAP_REFERENCE)
    assert resonance.f0 == pytest.approx(f0, rel=1e-4)
    assert resonance.q == pytest.approx(q, rel=1e-3)
    # the coil alone gives Q about 25, the 20 uS of shunt loss brings it lower
    assert 20 < resonance.q < 25


def test_onset_is_the_first_growing_code():
    point = Point(synthetic())
    g0 = point.g0(CAP_REFERENCE)
    expected = math.floor(g0 / STEP) + 1
    assert point.onset(CAP_REFERENCE) == expected
    assert point.q(expected - 1, CAP_REFERENCE) > 0
    assert point.q(expected, CAP_REFERENCE) < 0


def test_gnet_falls_one_step_a_code_whatever_the_order():
    point = Point(synthetic())
    for low, high in ((2, 3), (7, 6)):
        difference = point.gnet(low, CAP_REFERENCE) - point.gnet(high, CAP_REFERENCE)
        assert difference == pytest.approx(STEP * (high - low), rel=0.03)


def test_calibration_backs_off_two():
    point = Point(synthetic())
    cal = point.calibrate()
    assert cal["held"] == cal["onset"] - 2


def test_copper_coil_loses_q_when_hot():
    cold = Point(synthetic(temp=-40.0), r_coil_tc=0.00393)
    hot = Point(synthetic(temp=85.0), r_coil_tc=0.00393)
    plain = Point(synthetic(temp=85.0))
    assert hot.q(0, CAP_REFERENCE) < plain.q(0, CAP_REFERENCE) < cold.q(0, CAP_REFERENCE)


# large signal

def test_compression_of_a_tanh_pair():
    point = Point(synthetic())
    assert point.compression(0.02) == pytest.approx(1.0)
    # a hard-limited pair gives G(A) = 4 I / (pi A) against its slope I / V
    amplitude = 1.4
    assert point.compression(amplitude) == pytest.approx(4 * V_KNEE / (math.pi * amplitude), rel=0.05)
    assert point.compression(0.5) < point.compression(0.2)


def test_ring_settles_where_the_slices_meet_the_loss():
    point = Point(synthetic())
    onset = point.onset(CAP_REFERENCE)
    for tail in (onset + 3, onset):
        limit = point.ring_limit(tail, CAP_REFERENCE)
        gmn = point.gmn(tail)
        gnet = point.gnet(tail, CAP_REFERENCE)
        assert gnet + gmn * (1 - point.compression(limit)) == pytest.approx(0, abs=1e-6)
    assert point.ring_limit(onset + 3, CAP_REFERENCE) > point.ring_limit(onset, CAP_REFERENCE)
    assert point.ring_limit(onset - 1, CAP_REFERENCE) == 0


def test_slices_that_do_not_push_back_are_refused():
    data = synthetic()
    data.current = -data.current
    with pytest.raises(ValueError):
        Point(data)


# signal path

def test_gain_at_the_peak_is_gm_over_gnet():
    point = Point(synthetic(gm=3e-3))
    held = point.calibrate()["held"]
    _, gain_db = point.peak_gain_db(held, CAP_REFERENCE)
    expected = 20 * math.log10(3e-3 / point.gnet(held, CAP_REFERENCE))
    assert gain_db == pytest.approx(expected, abs=0.15)


def test_match_ratio_against_the_circuit():
    point = Point(synthetic())
    f = np.array([915e6])
    w = 2 * math.pi * f
    gates = 1 / (1 / (5.1 + 1j * w * 35e-9) + 1e-4)
    series = 2 / (1j * w * 2e-12)
    expected = gates / (gates + series + 100)
    assert network.source_to_gates(point, f) == pytest.approx(expected, rel=1e-9)


def test_noise_figure_counts_every_source():
    point = Point(synthetic())
    f = np.array([915e6])
    wide = point.noise_figure_db(0, CAP_REFERENCE, f)[0]
    narrow = point.noise_figure_db(4, CAP_REFERENCE, f)[0]
    # gain stage and source 4e-22 against the source's 1e-22 already make 6 dB
    assert 6.0 < wide < narrow


def test_frequency_outside_the_blocks_is_refused():
    point = Point(synthetic())
    with pytest.raises(ValueError):
        point.interpolate("gm", 1.3e9)


# data and grid

def test_codes_sum_from_single_bits():
    values = by_code(1.0, [3.0, 5.0], 2)
    assert list(values) == [1.0, 3.0, 5.0, 7.0]


def test_bracket_weights_and_limits():
    assert bracket((-40.0, 27.0, 85.0), 56.0, "temperature") == ((27.0, 85.0), pytest.approx(0.5))
    assert bracket((-40.0, 27.0, 85.0), -40.0, "temperature") == ((-40.0, 27.0), 0.0)
    with pytest.raises(ValueError):
        bracket((-40.0, 27.0, 85.0), 90.0, "temperature")


def test_model_interpolates_between_temperatures():
    cold, hot = synthetic(temp=-40.0), synthetic(temp=85.0)
    hot.y_negm = hot.y_negm * 0.8
    model = Model(setup=None, data={(1.8, -40.0): cold, (1.8, 85.0): hot})
    middle = model.at(1.8, 22.5)
    assert middle.gmn(1) == pytest.approx(STEP * 0.9, rel=1e-9)
    assert middle.temp == 22.5


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(SimError):
        read(tmp_path, "model_1p800V_27C", 1.8, 27.0)


def test_garbled_block_output_fails(tmp_path):
    (tmp_path / "model_sweep.dat").write_text("frequency y_core y_core\n1 2 x\n3 4 5\n6 7 8\n")
    with pytest.raises(SimError):
        read(tmp_path, "model", 1.8, 27.0)


def test_resonance_sign_follows_the_loss():
    assert Resonance(915e6, -50.0).growing
    f0, q = shunt_resonance(-300e-6, C_SHUNT)
    assert q < 0
