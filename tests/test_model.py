import math

import numpy as np
import pytest

from limqa.measure import Resonance
from limqa.model import Model, bracket, network
from limqa.model.blocks import CAP_REFERENCE, F_POINT, SWEEP_VECTORS, BlockData, by_code, read, route_resistance
from limqa.model.tank import L_TANK, Point
from limqa.spice import SimError

FREQ = np.linspace(700e6, 1150e6, 91)
W = 2 * math.pi * FREQ
W_POINT = 2 * math.pi * F_POINT
STEP = 57e-6          # slice LSB
C_SHUNT = 1.08e-12    # everything but the coil, differential
G_SHUNT = 20e-6
SATURATION = 355e-6   # half the tail current of every slice
V_KNEE = 0.2
R_COIL = 6.2          # the board's coil, 3.1 ohm a half


def synthetic(g_rest=0.0, c_rest=0.0, gm=3e-3, temp=27.0, r_coil=R_COIL, step=STEP, detector=0j, route=0.0):
    """Block data whose tank is G_SHUNT + jw C_SHUNT with the coil, and slices of exactly step a code."""
    y_detector = np.zeros(FREQ.size, dtype=complex) + detector
    codes = np.arange(32)
    y_negm = -step * codes + 1j * W_POINT * 1e-15 * codes
    y_bank = np.full(16, 1j * W_POINT * 0.5e-12) + 1j * W_POINT * 0.02e-12 * np.arange(16)
    coil = 1 / (r_coil + 1j * W * L_TANK)
    # gain stage and buffer load the tank with nothing, so the core is coil, slices at 0, bank and rest
    # the route's resistance lies between the core's pins, where the coil is, and the blocks
    at_blocks = (G_SHUNT + 1j * W * (C_SHUNT - 0.5e-12 - 0.02e-12 * CAP_REFERENCE) +
                 y_bank[CAP_REFERENCE].real + 1j * W * (y_bank[CAP_REFERENCE].imag / W_POINT) +
                 g_rest + 1j * W * c_rest + y_detector)
    y_core = coil + 1 / (route + 1 / at_blocks)
    swing = np.linspace(-1.6, 1.6, 321)
    return BlockData(
        vdd=1.8, temp=temp, freq=FREQ, y_core=y_core,
        gm=np.full(FREQ.size, gm, dtype=complex), y_in_gain=np.full(FREQ.size, 1e-4 + 0j),
        y_out_gain=np.zeros(FREQ.size, dtype=complex), match=np.ones(FREQ.size, dtype=complex),
        a_buffer=np.ones(FREQ.size, dtype=complex), y_in_buffer=np.zeros(FREQ.size, dtype=complex),
        y_out_buffer=np.full(FREQ.size, 1e3 + 0j), y_detector=y_detector,
        y_load=np.zeros(FREQ.size, dtype=complex), y_coil=coil,
        y_negm=y_negm, y_bank=y_bank,
        noise_gain=np.full(FREQ.size, 2e-11), noise_source=np.full(FREQ.size, 1e-11),
        noise_negm=np.sqrt(codes * 1e-24), additivity=np.zeros(2),
        swing=swing, current=-SATURATION * np.tanh(swing / V_KNEE), route_ohms=route)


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


def test_route_resistance_joins_the_coil():
    routed = Point(synthetic(g_rest=15e-6, c_rest=30e-15, route=0.4))
    plain = Point(synthetic(g_rest=15e-6, c_rest=30e-15))
    assert routed.g_rest == pytest.approx(plain.g_rest, rel=1e-6)
    assert routed.c_rest == pytest.approx(plain.c_rest, rel=1e-6)
    assert routed.rest_error < 1e-9
    f0, q = shunt_resonance(G_SHUNT + 15e-6, C_SHUNT + 30e-15, r=R_COIL + 0.4)
    assert routed.resonance(0, CAP_REFERENCE).q == pytest.approx(q, rel=1e-3)
    # about 41 uS an ohm at 6.44 mS, so 0.4 ohm costs some 16 uS
    assert routed.gnet(0, CAP_REFERENCE) - plain.gnet(0, CAP_REFERENCE) == pytest.approx(16.5e-6, rel=0.1)


def test_route_resistance_is_read_from_the_core(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt core tank_p tank_n\nr_route_p tank_p bus_p 0.12\nr_route_n tank_n bus_n 0.13\n.ends\n")
    assert route_resistance(core) == pytest.approx(0.25)
    core.write_text(".subckt core tank_p tank_n\nr_route_p tank_p bus_p 0.12\n.ends\n")
    with pytest.raises(SimError):
        route_resistance(core)


DETECTOR = 9.2e-6 + 1j * W * 25e-15


def test_detector_has_its_own_term():
    point = Point(synthetic(g_rest=1e-6, detector=DETECTOR))
    assert point.g_rest == pytest.approx(G_SHUNT + 1e-6, abs=0.01e-6)
    assert point.c_rest == pytest.approx(C_SHUNT - 0.5e-12 - 0.02e-12 * CAP_REFERENCE, rel=1e-6)
    assert point.detector(F_POINT).real == pytest.approx(9.2e-6, rel=1e-3)

    # the tank carries it, so its poles see G_SHUNT + 1 uS + 9.2 uS and 25 fF more
    f0, q = shunt_resonance(G_SHUNT + 10.2e-6, C_SHUNT + 25e-15)
    resonance = point.resonance(0, CAP_REFERENCE)
    assert resonance.f0 == pytest.approx(f0, rel=1e-4)
    assert resonance.q == pytest.approx(q, rel=1e-3)

    # a purely resistive detector moves gnet by its own conductance
    loaded = Point(synthetic(detector=9.2e-6)).gnet(0, CAP_REFERENCE)
    assert loaded - Point(synthetic()).gnet(0, CAP_REFERENCE) == pytest.approx(9.2e-6, abs=0.3e-6)


def test_detector_is_taken_over_the_sweep():
    # a loss that rises with frequency squared leaves nothing in the rest
    detector = 9.2e-6 * (FREQ / F_POINT) ** 2 + 1j * W * 25e-15
    point = Point(synthetic(detector=detector))
    assert point.g_rest == pytest.approx(G_SHUNT, abs=0.01e-6)
    assert point.rest_error < 1e-9
    f = np.array([800e6, 1000e6])
    assert point.detector(f).real == pytest.approx(9.2e-6 * (f / F_POINT) ** 2, rel=1e-3)


def test_detector_loss_stays_in_the_noise():
    f = np.array([915e6])
    in_rest = Point(synthetic(g_rest=9.2e-6)).noise_figure_db(4, CAP_REFERENCE, f)[0]
    own = Point(synthetic(detector=9.2e-6)).noise_figure_db(4, CAP_REFERENCE, f)[0]
    assert own == pytest.approx(in_rest, abs=1e-9)


def test_garbled_detector_fails():
    data = synthetic()
    data.y_detector = np.full(FREQ.size, np.nan + 0j)
    with pytest.raises(ValueError):
        Point(data)


def test_rest_conductance_is_read_at_915_mhz():
    data = synthetic()
    # a loss that grows with frequency squared, as a series resistance in front of a capacitor gives
    data.y_core = data.y_core + 20e-6 * (FREQ / F_POINT) ** 2
    point = Point(data)
    assert point.g_rest == pytest.approx(G_SHUNT + 20e-6, rel=1e-3)
    # the mean over the sweep would have read about 0.8 uS more
    assert np.mean(data.y_core.real - Point(synthetic()).coil(FREQ).real) > point.g_rest + 0.5e-6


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
    assert cal["detector_onset"] == cal["onset"]
    assert not cal["error"]


def with_last_stable_gnet(gnet_left, code=4):
    """Synthetic data whose slices leave gnet_left at code, the onset being code + 1."""
    cap = Point(synthetic()).calibrate()["cap"]
    steps = (50e-6, 60e-6)
    left = [Point(synthetic(step=step)).gnet(code, cap) for step in steps]
    step = steps[0] + (gnet_left - left[0]) * (steps[1] - steps[0]) / (left[1] - left[0])
    return Point(synthetic(step=step)), cap


@pytest.mark.parametrize("gnet_left, held", [(3e-6, 2), (20e-6, 3)])
def test_calibration_follows_the_trials(gnet_left, held):
    # 3 uS left at code 4 still rings above the 12 mV threshold at the decision, so the search holds 2
    point, cap = with_last_stable_gnet(gnet_left)
    assert point.gnet(4, cap) == pytest.approx(gnet_left, abs=0.05e-6)
    cal = point.calibrate()
    assert cal["cap"] == cap
    assert cal["onset"] == 5
    assert cal["held"] == held
    assert cal["detector_onset"] == held + 2


def test_calibration_without_room_sets_error():
    point, _ = with_last_stable_gnet(20e-6, code=1)
    cal = point.calibrate()
    assert cal["onset"] == 2
    assert (cal["held"], cal["error"]) == (0, True)


@pytest.mark.parametrize("ohms", [3.1, 6.2, 12.4])
def test_coil_comes_from_its_measurement(ohms):
    point = Point(synthetic(r_coil=ohms))
    assert point.coil_ohms == pytest.approx(ohms, rel=1e-6)
    assert point.coil_henries == pytest.approx(L_TANK, rel=1e-6)
    # the rest sees the same coil the core holds, so it keeps only what lies beyond the blocks
    assert point.g_rest == pytest.approx(G_SHUNT, rel=1e-6)
    f0, q = shunt_resonance(G_SHUNT, C_SHUNT, r=ohms)
    assert point.q(0, CAP_REFERENCE) == pytest.approx(q, rel=1e-3)


def test_lossier_coil_lowers_q_either_way_round():
    low, high = Point(synthetic(r_coil=6.2)), Point(synthetic(r_coil=9.3))
    assert high.q(0, CAP_REFERENCE) < low.q(0, CAP_REFERENCE)
    assert high.g0(CAP_REFERENCE) > low.g0(CAP_REFERENCE)


@pytest.mark.parametrize("y_coil", [np.full(FREQ.size, -0.01 + 0.01j), np.full(FREQ.size, np.nan + 0j),
                                    np.zeros(FREQ.size, dtype=complex), np.full(FREQ.size, 1e-4 + 0.01j)])
def test_garbled_coil_measurement_fails(y_coil):
    data = synthetic()
    data.y_coil = y_coil
    with pytest.raises((ValueError, ZeroDivisionError)):
        Point(data)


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

@pytest.mark.parametrize("detector", [0.0, 9.2e-6])
def test_gain_at_the_peak_is_gm_over_gnet(detector):
    point = Point(synthetic(gm=3e-3, detector=detector))
    held = point.calibrate()["held"]
    _, gain_db = point.peak_gain_db(held, CAP_REFERENCE)
    expected = 20 * math.log10(3e-3 / point.gnet(held, CAP_REFERENCE))
    assert gain_db == pytest.approx(expected, abs=0.15)


def test_match_ratio_is_the_measured_one():
    data = synthetic()
    # the ratio the benches' match gives into 100 uS of gates, as its block run would measure it
    w = 2 * math.pi * FREQ
    gates = 1 / (1 / (5.1 + 1j * w * 35e-9) + 1e-4)
    data.match = gates / (gates + 2 / (1j * w * 2e-12) + 100)
    point = Point(data)
    f = np.array([915e6, 0.5 * (FREQ[10] + FREQ[11])])
    expected = [data.match[np.argmin(abs(FREQ - 915e6))], 0.5 * (data.match[10] + data.match[11])]
    assert network.source_to_gates(point, f) == pytest.approx(expected, rel=1e-9)


def test_compression_point_follows_the_match():
    plain = Point(synthetic())
    data = synthetic()
    data.match = 2 * data.match
    stepped_up = Point(data)
    held = plain.calibrate()["held"]
    # twice the gate voltage per volt of source compresses 6 dB earlier
    difference = plain.p1db_dbm(held, CAP_REFERENCE) - stepped_up.p1db_dbm(held, CAP_REFERENCE)
    assert difference == pytest.approx(20 * math.log10(2), abs=0.05)


def test_buffer_gives_its_measured_gain_into_the_mixer():
    data = synthetic()
    data.a_buffer = np.full(FREQ.size, 0.8 - 0.1j)
    data.y_out_buffer = np.full(FREQ.size, 3e-3 + 0j)
    data.y_load = 1j * W * 0.135e-12
    point = Point(data)
    f = np.array([800e6, 915e6])
    loaded = network.open_voltage_gain(network.buffer(point, f) ** network.load(point, f))
    assert loaded == pytest.approx([0.8 - 0.1j] * 2, rel=1e-9)
    # unloaded, the output admittance alone takes the current that the mixer shared
    unloaded = network.open_voltage_gain(network.buffer(point, f))
    w = 2 * math.pi * f
    assert unloaded == pytest.approx((0.8 - 0.1j) * (3e-3 + 1j * w * 0.135e-12) / 3e-3, rel=1e-6)


def test_noise_figure_counts_every_source():
    point = Point(synthetic())
    f = np.array([915e6])
    wide = point.noise_figure_db(0, CAP_REFERENCE, f)[0]
    narrow = point.noise_figure_db(4, CAP_REFERENCE, f)[0]
    # gain stage and source 4e-22 against the source's 1e-22 already make 6 dB
    assert 6.0 < wide < narrow


def test_tank_amplitude_without_slices_is_drive_over_admittance():
    point = Point(synthetic(gm=3e-3))
    f = 915e6
    amplitude = point.tank_amplitude(0, CAP_REFERENCE, f, 1e-3)
    assert amplitude == pytest.approx(3e-3 * 1e-3 / abs(point.tank(0, CAP_REFERENCE, f)), rel=1e-6)


def test_compression_point_falls_as_q_rises():
    point = Point(synthetic())
    held = point.calibrate()["held"]
    lower, higher = point.p1db_dbm(held - 1, CAP_REFERENCE), point.p1db_dbm(held, CAP_REFERENCE)
    assert higher < lower
    # the tank's Q more than doubles from held - 1 to held, and compression follows it
    assert lower - higher > 3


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


def test_sweep_without_the_detector_fails(tmp_path):
    names = [name for name in SWEEP_VECTORS if name != "y_detector"]
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join(["1e9"] + ["1"] * (2 * len(names))) for _ in range(3)]
    (tmp_path / "model_sweep.dat").write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(SimError, match="y_detector"):
        read(tmp_path, "model", 1.8, 27.0)


def test_garbled_block_output_fails(tmp_path):
    (tmp_path / "model_sweep.dat").write_text("frequency y_core y_core\n1 2 x\n3 4 5\n6 7 8\n")
    with pytest.raises(SimError):
        read(tmp_path, "model", 1.8, 27.0)


def test_resonance_sign_follows_the_loss():
    assert Resonance(915e6, -50.0).growing
    f0, q = shunt_resonance(-300e-6, C_SHUNT)
    assert q < 0
