"""The tank and the signal path at one process corner, supply and temperature."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from limqa import calmodel, measure
from limqa.bench import CAP_CODES, START_CAP, TAIL_CODES
from limqa.measure import L_TANK
from limqa.model import network
from limqa.model.blocks import CAP_REFERENCE, F_POINT

K_BOLTZMANN = 1.380649e-23
# copper, for the coil comparison only
COPPER_TC = 0.00393
BACK_OFF = 2


def capacitive(y_point, f):
    """An admittance read at 915 MHz, carried to f as G + jwC."""
    w_point = 2 * math.pi * F_POINT
    return y_point.real + 1j * (2 * math.pi * f) * (y_point.imag / w_point)


class Point:
    """LIMQA at one supply and temperature, from its block data.

    The tank holds, in parallel, the coil 1/(R + jwL), the gain stage's output, the
    slices, the bank, the buffer's input into the mixer, the detector's input and the
    rest (wiring), which is what the core's WIDE admittance holds beyond the blocks. R and L
    are the benches' own coil as its block run measured it at 915 MHz, and the tank route
    from the core's pins to the blocks adds its resistance to R. The poles solve

        L C s^2 + (R C + G L) s + (1 + G R) = 0,

    with G + jwC everything but the coil, so the pair grows once G < -R C / L.
    """

    def __init__(self, data, r_coil_tc=0.0):
        self.data = data
        self.vdd = data.vdd
        self.temp = data.temp
        self.coil_ohms, self.coil_henries = coil_parts(data)
        self.route_ohms = data.route_ohms
        self.r_coil = self.coil_ohms * (1 + r_coil_tc * (data.temp - 27.0)) + self.route_ohms
        self.kelvin = data.temp + 273.15
        self._rest()
        self._compression()
        self._ring_limits = {}

    # block admittances, differential

    def interpolate(self, name, f):
        values = getattr(self.data, name)
        f = np.asarray(f, dtype=float)
        if f.min() < self.data.freq[0] * 0.999 or f.max() > self.data.freq[-1] * 1.001:
            raise ValueError(f"{name}: frequency outside the block sweep")
        return np.interp(f, self.data.freq, values.real) + 1j * np.interp(f, self.data.freq, values.imag)

    def coil(self, f):
        return 1 / (self.r_coil + 2j * math.pi * np.asarray(f) * self.coil_henries)

    def slices(self, tail, f=F_POINT):
        return capacitive(self.data.y_negm[tail], f)

    def bank(self, cap, f=F_POINT):
        return capacitive(self.data.y_bank[cap], f)

    def detector(self, f=F_POINT):
        return self.interpolate("y_detector", f)

    def rest(self, f=F_POINT):
        return self.g_rest + 2j * math.pi * np.asarray(f) * self.c_rest

    def shunt(self, tail, cap, f=F_POINT):
        """Tank admittance without the gain stage and the buffer, which sit in their own two-ports."""
        return self.coil(f) + self.slices(tail, f) + self.bank(cap, f) + self.detector(f) + self.rest(f)

    def loads(self, tail, cap, f=F_POINT):
        """Every admittance on the tank nets but the coil."""
        return (self.slices(tail, f) + self.bank(cap, f) + self.detector(f) + self.rest(f) +
                self.interpolate("y_out_gain", f) + self.interpolate("y_in_buffer", f))

    def tank(self, tail, cap, f=F_POINT):
        return self.coil(f) + self.loads(tail, cap, f)

    def _rest(self):
        """G_rest + jwC_rest: what the core's WIDE admittance holds beyond its blocks."""
        f = self.data.freq
        w = 2 * math.pi * f
        # The core is read at its pins, beyond the route, with the benches' coil across them,
        # whatever coil resistance this point models.
        beyond_coil = self.data.y_core - self.data.y_coil
        at_blocks = beyond_coil / (1 - self.route_ohms * beyond_coil)
        known = (self.data.y_out_gain + self.data.y_in_buffer + self.data.y_detector +
                 capacitive(self.data.y_negm[0], f) + capacitive(self.data.y_bank[CAP_REFERENCE], f))
        residual = at_blocks - known
        # Read G at 915 MHz, where the slices and the bank are read. The residual's G rises
        # with frequency (the bank's series loss, which capacitive() holds flat), so a mean
        # over the sweep would sit high.
        self.g_rest = float(np.interp(F_POINT, f, residual.real))
        self.c_rest = float(np.dot(w, residual.imag) / np.dot(w, w))
        if not (math.isfinite(self.g_rest) and math.isfinite(self.c_rest)):
            raise ValueError("the tank's rest is not finite")
        fitted = self.g_rest + 1j * w * self.c_rest
        self.rest_error = float(np.max(np.abs(residual - fitted)))

    # poles

    def resonance(self, tail, cap, amplitude=0.0):
        """Pole pair of the tank as a measure.Resonance (q < 0 grows), at a tank amplitude."""
        f = F_POINT
        for _ in range(4):
            y = self.loads(tail, cap, f)
            if amplitude > 0:
                y = y + self.gmn(tail) * (1 - self.compression(amplitude))
            g = y.real
            c = y.imag / (2 * math.pi * f)
            inductance = self.coil_henries
            a0 = (1 + g * self.r_coil) / (inductance * c)
            a1 = (self.r_coil * c + g * inductance) / (inductance * c)
            f = math.sqrt(a0) / (2 * math.pi)
        return measure.Resonance(f, math.sqrt(a0) / a1 if a1 != 0 else math.inf)

    def gnet(self, tail, cap):
        """Net tank conductance w0 C / q, as the transistor benches read it from their poles."""
        return self.resonance(tail, cap).gnet(L_TANK)

    def g0(self, cap):
        return self.gnet(0, cap)

    def q(self, tail, cap):
        return self.resonance(tail, cap).q

    def f0(self, tail, cap):
        return self.resonance(tail, cap).f0

    def capacitance(self, tail, cap):
        return 1 / ((2 * math.pi * self.f0(tail, cap)) ** 2 * L_TANK)

    def gmn(self, tail):
        """The slices' own negative conductance at code tail, code 0 taken as none."""
        return -(self.data.y_negm[tail].real - self.data.y_negm[0].real)

    @property
    def slice_gmn(self):
        return [self.gmn(1 << bit) for bit in range(5)]

    def onset(self, cap):
        return measure.onset_code({tail: self.resonance(tail, cap) for tail in TAIL_CODES})

    def best_cap(self, tail=None):
        """Capacitor code whose centre lies nearest 915 MHz at a tail code (the held code by default)."""
        if tail is None:
            tail = self.calibrate()["held"]
        return measure.best_cap_code({cap: self.f0(tail, cap) for cap in CAP_CODES})

    def calibrate(self):
        """The calibration as the chip runs it, on the model.

        The capacitor code is the one nearest 915 MHz at the held code that the poles
        predict at START_CAP, as the narrow bench picks it. The held code then comes from
        limqa_cal's search on the trial model at that code (nominal burst and detector), so
        a barely stable code that still rings above threshold at the decision holds one lower.
        """
        onset = self.onset(START_CAP)
        if onset is None:
            raise measure.MeasureError("no tail code oscillates on the model")
        cap = measure.best_cap_code({c: self.f0(max(onset - BACK_OFF, 0), c) for c in CAP_CODES})
        onset = self.onset(cap)
        if onset is None:
            raise measure.MeasureError("no tail code oscillates on the model")
        held, error, trial = calmodel.calibrate(self, cap)
        return {"cap": cap, "onset": onset, "held": held, "error": error, "detector_onset": trial.onset()}

    # signal path

    def gain(self, tail, cap, f):
        """Voltage gain from the core's input pins to the loaded buffer output."""
        return network.pins_to_output(self, tail, cap, f)

    def peak_gain_db(self, tail, cap, span=0.04, points=2601):
        centre = self.f0(tail, cap)
        f = np.linspace(centre * (1 - span), centre * (1 + span), points)
        return measure.peak(f, np.abs(self.gain(tail, cap, f)))

    # noise

    def noise_current(self, tail, cap, f):
        """Noise current density squared into the tank, A^2/Hz, and the source's share."""
        kt4 = 4 * K_BOLTZMANN * self.kelvin
        gain_stage = self.interpolate("noise_gain", f).real ** 2
        source = self.interpolate("noise_source", f).real ** 2
        slices = self.data.noise_negm[tail] ** 2
        # The detector's input loss is counted as thermal, since about half of it is its gate resistors.
        detector = np.maximum(self.detector(f).real, 0.0)
        passive = kt4 * (self.coil(f).real + max(self.bank(cap).real, 0.0) + detector + max(self.g_rest, 0.0))
        return gain_stage + slices + passive, source

    def noise_figure_db(self, tail, cap, f):
        total, source = self.noise_current(tail, cap, f)
        return 10 * np.log10(total / source)

    # large signal

    def _compression(self):
        """Describing function of the slices: G(A) = 1/(pi A) integral of i(A sin t) sin t dt."""
        theta = np.linspace(0, 2 * math.pi, 257)[:-1]
        amplitudes = np.linspace(0.02, 1.5, 149)
        swing, current = self.data.swing, self.data.current
        if amplitudes[-1] > swing[-1] or -amplitudes[-1] < swing[0]:
            raise ValueError("large-signal sweep too narrow")
        conductance = np.array([
            np.mean(np.interp(a * np.sin(theta), swing, current) * np.sin(theta)) * 2 / a
            for a in amplitudes])
        if conductance[0] >= 0:
            raise ValueError("the slices show no negative conductance")
        self.amplitudes = amplitudes
        self.compression_curve = conductance / conductance[0]
        # shape-preserving, so the curve neither overshoots 1 nor turns up between its points
        self._compression_curve = PchipInterpolator(amplitudes, self.compression_curve, extrapolate=False)

    def compression(self, amplitude):
        """The slices' large-signal conductance over their small-signal one at a tank amplitude."""
        amplitude = min(max(float(amplitude), self.amplitudes[0]), self.amplitudes[-1])
        return float(self._compression_curve(amplitude))

    def ring_limit(self, tail, cap):
        """Differential amplitude at which a growing ring settles.

        The slices lose gmn (1 - c(A)) of their conductance at amplitude A, so the ring
        settles at the first A where gnet + gmn (1 - c(A)) = 0. A decaying code has no ring, so 0.
        """
        key = (tail, cap)
        if key not in self._ring_limits:
            gnet, gmn = self.gnet(tail, cap), self.gmn(tail)
            if gnet >= 0 or gmn <= 0:
                limit = 0.0
            else:
                def balance(amplitude):
                    return gnet + gmn * (1 - self.compression(amplitude))

                # the ring grows from small amplitudes, so the first crossing is the one it meets
                crossed = np.nonzero(gnet + gmn * (1 - self.compression_curve) >= 0)[0]
                if crossed.size == 0:
                    limit = float(self.amplitudes[-1])
                else:
                    k = crossed[0]
                    limit = float(brentq(balance, self.amplitudes[k - 1], self.amplitudes[k]))
            self._ring_limits[key] = limit
        return self._ring_limits[key]

    def tank_amplitude(self, tail, cap, f, gate_amplitude):
        """Tank amplitude for a tone at the gates, the slices compressed at that amplitude."""
        drive = abs(self.interpolate("gm", f)) * gate_amplitude
        small = self.tank(tail, cap, f)
        gmn = self.gmn(tail)

        def excess(amplitude):
            return amplitude * abs(small + gmn * (1 - self.compression(amplitude))) - drive

        top = float(self.amplitudes[-1])
        if excess(top) <= 0:
            return top
        return float(brentq(excess, 0.0, top, xtol=1e-9))

    def p1db_dbm(self, tail, cap, source_ohms=network.SOURCE_OHMS):
        """Input 1 dB compression point, available power of the source, at the small-signal peak."""
        f_peak, _ = self.peak_gain_db(tail, cap)
        gate_per_emf = abs(network.source_to_gates(self, f_peak))

        def gain_db(p_dbm):
            emf = math.sqrt(8 * source_ohms * 1e-3 * 10 ** (p_dbm / 10))
            return 20 * math.log10(self.tank_amplitude(tail, cap, f_peak, gate_per_emf * emf) / emf)

        powers = np.arange(-90.0, -10.0, 1.0)
        small = gain_db(powers[0])
        drop = np.array([small - gain_db(p) for p in powers])
        beyond = np.nonzero(drop >= 1.0)[0]
        if beyond.size == 0:
            raise measure.MeasureError("no 1 dB compression below -10 dBm")
        k = beyond[0]
        return float(brentq(lambda p: small - gain_db(p) - 1.0, powers[k - 1], powers[k]))


def coil_parts(data):
    """Series R and L of the benches' coil, from its measured admittance at 915 MHz."""
    impedance = 1 / complex(np.interp(F_POINT, data.freq, data.y_coil.real) +
                            1j * np.interp(F_POINT, data.freq, data.y_coil.imag))
    ohms, henries = impedance.real, impedance.imag / (2 * math.pi * F_POINT)
    if not (math.isfinite(ohms) and math.isfinite(henries) and ohms > 0 and henries > 0):
        raise ValueError(f"the coil measurement gives no series R and L: {impedance!r} ohm at 915 MHz")
    return ohms, henries
