import math

import numpy as np
import pytest

from limqa import measure
from limqa.measure import MeasureError, Resonance

F0 = 915e6


def bandpass(freq, f0, q, gain=1.0, extra_pole_hz=None):
    """K s w0/q / (s^2 + s w0/q + w0^2): peak value `gain` at f0 when q > 0."""
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    h = gain * s * (w0 / abs(q)) / (s * s + s * w0 / q + w0 * w0)
    if extra_pole_hz:
        h = h / (1 + s / (2 * math.pi * extra_pole_hz))
    return h


def sweep(f0=F0, span=0.1, points=401):
    return np.linspace(f0 * (1 - span / 2), f0 * (1 + span / 2), points)


# pole fit

@pytest.mark.parametrize("q", [25.0, 60.0, 140.0])
def test_fit_decaying(q):
    freq = sweep()
    r = measure.fit_resonance(freq, bandpass(freq, 912e6, q, gain=30, extra_pole_hz=5e9))
    assert r.f0 == pytest.approx(912e6, rel=2e-4)
    assert r.q == pytest.approx(q, rel=0.02)
    assert not r.growing


def test_fit_growing_reads_negative():
    freq = sweep()
    r = measure.fit_resonance(freq, bandpass(freq, F0, -90.0, gain=30))
    assert r.q == pytest.approx(-90.0, rel=0.02)
    assert r.growing


def test_fit_needs_complex_response():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.fit_resonance(freq, np.abs(bandpass(freq, F0, 50.0)))


def test_fit_rejects_garbled():
    freq = sweep()
    h = bandpass(freq, F0, 50.0)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_resonance(freq, h)
    with pytest.raises(MeasureError):
        measure.fit_resonance(freq[:-1], bandpass(freq, F0, 50.0))
    with pytest.raises(MeasureError):
        measure.fit_resonance(freq[::-1], bandpass(freq[::-1], F0, 50.0))


def test_gnet_of_tank():
    # Q 40 on a 27 nH tank at 915 MHz: w0 C = 6.44 mS, so gnet = 161 uS
    assert Resonance(F0, 40.0).gnet() == pytest.approx(6.442e-3 / 40, rel=1e-3)
    assert Resonance(F0, -40.0).gnet() == pytest.approx(-6.442e-3 / 40, rel=1e-3)


# onset and step

def resonances_from_gnet(gnets):
    w0c = 1 / (2 * math.pi * F0 * 27e-9)
    return {code: Resonance(F0, w0c / g) for code, g in gnets.items()}


def test_onset_is_lowest_growing_code_in_either_order():
    gnets = {0: 280e-6, 1: 223e-6, 2: 166e-6, 3: 109e-6, 4: 52e-6, 5: -5e-6, 6: -62e-6}
    forward = resonances_from_gnet(gnets)
    backward = dict(reversed(list(forward.items())))
    assert measure.onset_code(forward) == 5
    assert measure.onset_code(backward) == 5


def test_onset_none_when_all_decay():
    assert measure.onset_code(resonances_from_gnet({0: 300e-6, 1: 250e-6})) is None
    with pytest.raises(MeasureError):
        measure.onset_code({})


def test_gm_step():
    rs = resonances_from_gnet({3: 100e-6, 4: 43e-6, 5: -14e-6})
    assert measure.gm_step(rs, 5) == pytest.approx(57e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.gm_step(rs, 7)
    with pytest.raises(MeasureError):
        measure.gm_step(rs, None)


# -3 dB points

@pytest.mark.parametrize("q", [40.0, 150.0])
def test_q_from_3db(q):
    freq = np.linspace(900e6, 930e6, 3001)
    assert measure.q_from_3db(freq, np.abs(bandpass(freq, F0, q, gain=20))) == pytest.approx(q, rel=5e-3)


def test_q_from_3db_off_centre_and_asymmetric():
    # a sloped response moves the edges unequally; the result must use each edge's own side
    freq = np.linspace(880e6, 950e6, 7001)
    mag = np.abs(bandpass(freq, 910e6, 50.0)) * (freq / 910e6) ** 4
    q = measure.q_from_3db(freq, mag)
    assert 47 < q < 53


def test_q_from_3db_needs_both_edges():
    freq = np.linspace(914e6, 930e6, 801)
    with pytest.raises(MeasureError):
        measure.q_from_3db(freq, np.abs(bandpass(freq, F0, 40.0)))


def test_peak():
    freq = np.linspace(900e6, 930e6, 301)
    f, db = measure.peak(freq, np.abs(bandpass(freq, 917.33e6, 60.0, gain=10)))
    assert f == pytest.approx(917.33e6, rel=2e-5)
    assert db == pytest.approx(20.0, abs=0.05)


# centre frequency and capacitor code

def test_fc_error_is_a_size_for_either_sign():
    assert measure.fc_error_pct(920e6) == pytest.approx(0.5464, rel=1e-3)
    assert measure.fc_error_pct(910e6) == pytest.approx(0.5464, rel=1e-3)
    assert measure.fc_error_pct(896.7e6) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.fc_error_pct(float("nan"))
    with pytest.raises(MeasureError):
        measure.fc_error_pct(-915e6)


def test_best_cap_code_in_either_order():
    centres = {6: 921e6, 7: 913e6, 8: 905e6}
    assert measure.best_cap_code(centres) == 7
    assert measure.best_cap_code(dict(reversed(list(centres.items())))) == 7
    # the nearer one above the target wins over a farther one below
    assert measure.best_cap_code({3: 916e6, 4: 912e6}) == 3
    assert measure.best_cap_code({4: 912e6, 3: 916e6}) == 3
    with pytest.raises(MeasureError):
        measure.best_cap_code({})


# ring-down

def ring(tau, length=2e-6, f=F0, points_per_cycle=40):
    t = np.arange(0, length, 1 / (f * points_per_cycle))
    return t, 0.02 * np.exp(-t / tau) * np.sin(2 * math.pi * f * t + 0.3)


def test_decay_time():
    t, v = ring(100e-9)
    assert measure.decay_time(t, v) == pytest.approx(100e-9 * math.log(100), rel=0.01)
    t, v = ring(200e-9, length=3e-6)
    assert measure.decay_time(t, v) == pytest.approx(200e-9 * math.log(100), rel=0.01)


def test_growing_ring_has_no_decay_time():
    t, v = ring(-300e-9)
    with pytest.raises(MeasureError):
        measure.decay_time(t, v)


def test_slow_ring_not_finished_fails():
    t, v = ring(1e-6, length=2e-6)
    with pytest.raises(MeasureError):
        measure.decay_time(t, v)


def test_decay_rejects_garbled():
    t, v = ring(100e-9)
    with pytest.raises(MeasureError):
        measure.decay_time(t[:5], v[:5])
    v = v.copy()
    v[100] = np.inf
    with pytest.raises(MeasureError):
        measure.decay_time(t, v)


# model against transistors

@pytest.mark.parametrize("model, transistor", [(27.0, 25.5), (25.5, 27.0)])
def test_agreement_is_a_size_either_way(model, transistor):
    assert measure.agreement(model, transistor) == pytest.approx(1.5)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
def test_agreement_refuses_a_missing_figure(bad):
    with pytest.raises(MeasureError):
        measure.agreement(bad, 27.0)
    with pytest.raises(MeasureError):
        measure.agreement(27.0, bad)


@pytest.mark.parametrize("held, onset, error", [(3, 5, 0), (4, 5, 1), (2, 5, 1), (0, 1, 0), (5, 4, 3)])
def test_cal_code_error(held, onset, error):
    assert measure.cal_code_error(held, onset) == error


def test_cal_code_error_needs_an_onset():
    with pytest.raises(MeasureError):
        measure.cal_code_error(3, None)
