"""Measurements on LIMQA's AC and transient results."""

import math

import numpy as np

F_TARGET = 915e6
L_TANK = 27e-9


class MeasureError(ValueError):
    """A result that cannot be measured: missing, garbled or out of its sweep."""


def _checked(*arrays):
    out = []
    for a in arrays:
        a = np.asarray(a)
        if a.ndim != 1 or a.size < 3:
            raise MeasureError("need a one-dimensional sweep of at least 3 points")
        if not np.all(np.isfinite(a)):
            raise MeasureError("sweep holds a non-finite value")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise MeasureError("sweeps differ in length")
    return out


# Resonance from a pole fit

class Resonance:
    """A complex pole pair s = -w0/(2q) +- j w0 sqrt(1 - 1/(4q^2)), q signed."""

    def __init__(self, f0, q):
        self.f0 = f0
        self.q = q

    @property
    def growing(self):
        return self.q < 0

    def gnet(self, inductance=L_TANK):
        """Net differential tank conductance w0*C/q, negative when growing."""
        w0 = 2 * math.pi * self.f0
        capacitance = 1.0 / (w0 * w0 * inductance)
        return w0 * capacitance / self.q

    def __repr__(self):
        return f"Resonance(f0={self.f0:.6g}, q={self.q:.6g})"


def fit_resonance(freq, response, iterations=6):
    """Fit H(s) = (b2 s^2 + b1 s + b0)/(s^2 + a1 s + a0) around the peak.

    Levy's linearised least squares, refined by Sanathanan-Koerner weighting.
    The sign of a1 is kept, so a right-half-plane pair gives a negative q.
    """
    freq, response = _checked(freq, response)
    if not np.iscomplexobj(response):
        raise MeasureError("pole fit needs the complex response")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")

    scale = 2 * math.pi * freq[np.argmax(np.abs(response))]
    s = 1j * 2 * math.pi * freq / scale
    weight = np.ones_like(freq)
    a1 = a0 = None

    for _ in range(iterations):
        # H (s^2 + a1 s + a0) = b2 s^2 + b1 s + b0, unknowns a1 a0 b2 b1 b0
        columns = np.column_stack([-response * s, -response, s * s, s, np.ones_like(s)])
        rhs = response * s * s
        columns = columns * weight[:, None]
        rhs = rhs * weight
        system = np.vstack([columns.real, columns.imag])
        target = np.concatenate([rhs.real, rhs.imag])
        solution, *_ = np.linalg.lstsq(system, target, rcond=None)
        a1, a0 = solution[0], solution[1]
        denominator = np.abs(s * s + a1 * s + a0)
        if np.any(denominator == 0):
            raise MeasureError("pole fit hit a pole on the sweep")
        weight = 1.0 / denominator

    if a0 <= 0:
        raise MeasureError("fit found no resonant pole pair")
    w0 = math.sqrt(a0) * scale
    if a1 == 0:
        raise MeasureError("fit found a pole pair on the imaginary axis")
    q = math.sqrt(a0) / a1
    if not freq[0] <= w0 / (2 * math.pi) <= freq[-1]:
        raise MeasureError("fitted resonance lies outside the sweep")
    return Resonance(w0 / (2 * math.pi), q)


def onset_code(resonances):
    """Lowest code whose pole pair lies in the right half plane, or None.

    resonances maps tail code to Resonance.
    """
    if not resonances:
        raise MeasureError("no codes to search")
    growing = [code for code, r in resonances.items() if r.growing]
    return min(growing) if growing else None


def gm_step(resonances, onset):
    """Average negative-gm step per code over the two codes below the onset."""
    if onset is None or onset - 2 not in resonances or onset not in resonances:
        raise MeasureError("gm step needs codes onset-2 and onset")
    return (resonances[onset - 2].gnet() - resonances[onset].gnet()) / 2


# Response shape

def peak(freq, magnitude):
    """Frequency and value of the largest magnitude, refined by a parabola in dB."""
    freq, magnitude = _checked(freq, magnitude)
    db = 20 * np.log10(np.abs(magnitude))
    k = int(np.argmax(db))
    if k == 0 or k == len(db) - 1:
        raise MeasureError("peak sits at the edge of the sweep")
    y0, y1, y2 = db[k - 1], db[k], db[k + 1]
    curvature = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / curvature if curvature != 0 else 0.0
    step = 0.5 * (freq[k + 1] - freq[k - 1])
    f_peak = freq[k] + shift * step
    db_peak = y1 - 0.25 * (y0 - y2) * shift
    return f_peak, db_peak


def q_from_3db(freq, magnitude):
    """Loaded Q = f_peak / (f_high - f_low) from the -3 dB points."""
    freq, magnitude = _checked(freq, magnitude)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    db = 20 * np.log10(np.abs(magnitude))
    k = int(np.argmax(db))
    f_peak, db_peak = peak(freq, magnitude)
    level = db_peak - 10 * math.log10(2)

    below = np.nonzero(db[:k] < level)[0]
    above = np.nonzero(db[k:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("a -3 dB point lies outside the sweep")
    i = below[-1]
    f_low = np.interp(level, [db[i], db[i + 1]], [freq[i], freq[i + 1]])
    j = k + above[0]
    f_high = np.interp(level, [db[j], db[j - 1]], [freq[j], freq[j - 1]])
    return f_peak / (f_high - f_low)


def fc_error_pct(f_centre, target=F_TARGET):
    """Size of the centre-frequency error in percent, either sign."""
    if not (f_centre > 0 and math.isfinite(f_centre)):
        raise MeasureError("centre frequency must be a positive number")
    return abs(f_centre / target - 1) * 100


def best_cap_code(centres, target=F_TARGET):
    """Capacitor code whose centre lies nearest the target; ties go to the lower code."""
    if not centres:
        raise MeasureError("no capacitor codes to choose from")
    return min(sorted(centres), key=lambda code: fc_error_pct(centres[code], target))


# Ring-down

def envelope_peaks(time, signal):
    """Times and magnitudes of the local extremes of a ringing signal with no DC."""
    time, signal = _checked(time, signal)
    magnitude = np.abs(signal)
    inner = magnitude[1:-1]
    is_peak = (inner >= magnitude[:-2]) & (inner > magnitude[2:])
    index = np.nonzero(is_peak)[0] + 1
    if index.size < 4:
        raise MeasureError("too few cycles to follow the envelope")
    return time[index], magnitude[index]


def decay_time(time, signal, fraction=0.01):
    """Time from the first envelope peak until the envelope stays below fraction of it.

    A ring that grows, or has not fallen below the fraction by the end of the record,
    raises MeasureError: it has no decay time.
    """
    t_peak, v_peak = envelope_peaks(time, signal)
    start = v_peak[0]
    if start <= 0:
        raise MeasureError("no ring to follow")

    half = len(v_peak) // 2
    if np.mean(v_peak[half:]) >= np.mean(v_peak[:half]):
        raise MeasureError("the ring grows or holds")

    above = np.nonzero(v_peak >= fraction * start)[0]
    last = above[-1]
    if last == len(v_peak) - 1:
        raise MeasureError("the ring has not decayed by the end of the record")
    level = fraction * start
    t_cross = np.interp(level, [v_peak[last + 1], v_peak[last]], [t_peak[last + 1], t_peak[last]])
    return t_cross - t_peak[0]


# Model against transistors

def agreement(model_value, transistor_value):
    """Size of the difference between a model figure and the transistors' one, either sign."""
    for name, value in (("model", model_value), ("transistor", transistor_value)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} figure missing or not finite")
    return abs(model_value - transistor_value)


def cal_code_error(model_held, transistor_onset, back_off=2):
    """Codes between the model's held code and the transistor sweep's onset less the back-off."""
    if transistor_onset is None:
        raise MeasureError("the transistor sweep found no onset")
    if model_held is None or model_held < 0 or transistor_onset < 0:
        raise MeasureError("codes must be non-negative")
    return abs(model_held - max(transistor_onset - back_off, 0))
