"""Tank and detector model of the calibration trials, and the cases of the logic bench."""

import math
from dataclasses import dataclass, replace

import numpy as np

from limqa import measure
from limqa.measure import L_TANK

CODES = 32
SLICES = 5
CLOCK_PERIOD = 100e-9
ZERO_CYCLES = 2
TRIAL_CYCLES = 14
TRIALS = 5
CALIBRATION_CYCLES = ZERO_CYCLES + TRIALS * TRIAL_CYCLES

# The search samples det on the edge that closes the last wait cycle (burst is cycle 0).
DECISION_CYCLE = 9
# after two synchroniser cycles, the edge closing this phase decides the bit
DECIDE_PHASE = DECISION_CYCLE + 2
TAIL_OFF_PHASE = 12
TRACE_CYCLES = 16

F_SOURCE = 915e6
THRESHOLD = 12e-3
THRESHOLD_RANGE = (6e-3, 18e-3)
BURST_TUNED = 40e-3
BURST_RANGE = (28e-3, 50e-3)
DETUNE_EDGE = 0.007
COMPARATOR_DELAY = CLOCK_PERIOD

# mismatch steps
# A slice of n units draws its gmn factor with 4%/sqrt(n), so the LSB slice moves most.
SLICE_SIGMA_UNIT = 0.04
THRESHOLD_SIGMA = 2e-3
DELAY_SPREAD = 0.2
DRAWS = 8

NO_CYCLE = 0xFFFF
NOT_SEEN = 99
# cycles the old calibration runs on after start rises, while start crosses its synchroniser
START_LAG = 2

# capacitor search
CAP_CODES = 16
CAP_TRIAL_CYCLES = 8
CAP_TRIALS = 6
ON_A_CYCLES = 3
# det is sampled on the edge closing the third cycle on code b
CAP_SAMPLE_PHASE = 5
TRACK_TAIL = 2
# probe a, probe b and the upper part's start, as offsets from the window's lowest code
PROBES = ((5, 10, 7), (2, 6, 3), (1, 4, 2), None, (1, 2, 2), (0, 1, 1))
RING_STEP = 3
RING_OFFSET = 1
RING_BURST_PHASE = 2
# the ring check reads det three cycles after its burst
RING_SAMPLE = CAP_SAMPLE_PHASE - RING_BURST_PHASE
SEARCH_CYCLES = ZERO_CYCLES + CAP_TRIALS * CAP_TRIAL_CYCLES
TRACK_CALIBRATION_CYCLES = SEARCH_CYCLES + CALIBRATION_CYCLES
RING_ERROR_CYCLES = ZERO_CYCLES + (RING_STEP + 1) * CAP_TRIAL_CYCLES

# tank envelope at the tt best code under the bench source, and the rectifier's square law
COARSE_LEVEL = 20e-3
FINE_LEVEL = 24e-3
RECT_GAIN = 2e-3 / 12e-3 ** 2
# The residual the comparator must hold in compare mode, at rect and applied at both signs:
# a fifth of what a 1.5% envelope step at the fine level moves rect (2 x 1.5% of rect).
FINE_RESOLUTION = 0.015
COMPARE_RESIDUAL = 2 * FINE_RESOLUTION * RECT_GAIN * FINE_LEVEL ** 2 / 5
# rect is handed to the testbench in nV, and the reference search compares the same integers
RECT_UNIT = 1e-9
EXTRA_ERROR_LIMIT = 0.1
# the bank's step at typical, for the centre sweep
BANK_STEP = 0.0162
SWEEP_STEPS_PER_CODE = 20


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive: {value!r}")
    return number


def _nonnegative(name, value):
    """A stable code's ring limit is zero."""
    number = _finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative: {value!r}")
    return number


def envelope(a0, gnet, capacitance, ring_limit, time):
    """Differential envelope a time after the burst, limited at ring_limit once growing."""
    a0 = _finite("a0", a0, positive=True)
    gnet = _finite("gnet", gnet)
    capacitance = _finite("capacitance", capacitance, positive=True)
    ring_limit = _nonnegative("ring_limit", ring_limit)
    time = _finite("time", time)
    if time < 0:
        raise ValueError(f"time before the burst: {time!r}")
    exponent = -gnet * time / (2 * capacitance)
    if gnet < 0:
        # clamp the exponent so a fast-growing code cannot overflow before the limit applies
        return min(a0 * math.exp(min(exponent, 700.0)), max(ring_limit, a0))
    return a0 * math.exp(exponent)


def burst_amplitude(detune, tuned=BURST_TUNED):
    """Envelope the burst leaves in a tank detuned by a fraction: 0.7 of tuned at 0.7%."""
    detune = _finite("detune", detune)
    tuned = _finite("tuned", tuned, positive=True)
    width = DETUNE_EDGE / math.sqrt(1 / 0.7 ** 2 - 1)
    return tuned / math.sqrt(1 + (detune / width) ** 2)


def source_response(point, tail, cap, slice_factors=None):
    """Tank differential amplitude per volt of source EMF at 915 MHz, small signal.

    A slice factor moves the real part of the tank admittance by its slice's share of the
    code, as Tank.from_point moves gnet.
    """
    f = F_SOURCE
    admittance = complex(point.tank(tail, cap, f))
    if slice_factors is not None:
        slices = point.slice_gmn
        admittance -= sum(slices[bit] * (slice_factors[bit] - 1) for bit in range(SLICES) if tail >> bit & 1)
    gates = complex(np.asarray(point.interpolate("match", f)).ravel()[0])
    gm = complex(np.asarray(point.interpolate("gm", f)).ravel()[0])
    response = abs(gates * gm / admittance)
    return _finite("source response", response, positive=True)


def rect_table(point, tail, source, slice_factors=None):
    """rect at every bank code, in RECT_UNIT, for a source EMF held through the trial."""
    table = []
    for cap in range(CAP_CODES):
        level = source * source_response(point, tail, cap, slice_factors)
        table.append(int(round(RECT_GAIN * level ** 2 / RECT_UNIT)))
    return tuple(table)


@dataclass(frozen=True)
class Sources:
    """Source EMF of the coarse and of the tail-code-2 trials, fixed at a reference point."""
    wide: float
    fine: float

    @classmethod
    def at(cls, point):
        cap = point.best_cap()
        return cls(COARSE_LEVEL / source_response(point, 0, cap),
                   FINE_LEVEL / source_response(point, TRACK_TAIL, cap))


@dataclass(frozen=True)
class CapTables:
    """rect per bank code in WIDE (coarse trials) and at tail code 2 (adjacent trials)."""
    wide: tuple
    fine: tuple

    def __post_init__(self):
        for name in ("wide", "fine"):
            values = getattr(self, name)
            if values is None or len(values) != CAP_CODES:
                raise ValueError(f"{name} needs {CAP_CODES} bank codes")
            for value in values:
                if not isinstance(value, int) or value < 0:
                    raise ValueError(f"{name}: rect {value!r} is no count of {RECT_UNIT} V")

    @classmethod
    def from_point(cls, point, sources, slice_factors=None):
        return cls(rect_table(point, 0, sources.wide, slice_factors),
                   rect_table(point, TRACK_TAIL, sources.fine, slice_factors))

    def table(self, step):
        return self.fine if step > RING_STEP else self.wide


def residual_counts(sign):
    return int(round(sign * COMPARE_RESIDUAL / RECT_UNIT))


def cap_search(tables, residual, rings, stuck=None):
    """Trials of the capacitor search as (code a, code b) pairs, the ring check as (code, code).

    b wins when its rect exceeds a's by more than the comparator's residual (in RECT_UNIT,
    either sign), or always when a stuck det reads high. Returns the pairs, the searched
    code, and whether the ring check stopped the calibration.
    """
    low = 0
    pairs = []
    for step, probe in enumerate(PROBES):
        if step == RING_STEP:
            ring = low + RING_OFFSET
            pairs.append((ring, ring))
            if rings:
                return pairs, None, True
            continue
        offset_a, offset_b, step_up = probe
        a, b = low + offset_a, low + offset_b
        if not (0 <= a < b < CAP_CODES):
            raise ValueError(f"probe outside the bank: {a} and {b}")
        pairs.append((a, b))
        table = tables.table(step)
        b_wins = table[b] > table[a] + residual if stuck is None else stuck
        if step == len(PROBES) - 1:
            return pairs, b if b_wins else a, False
        if b_wins:
            low += step_up


def centre_errors(point):
    """Centre error in percent at every bank code, at the held code, and the best code."""
    held = point.calibrate()["held"]
    centres = {cap: point.f0(held, cap) for cap in range(CAP_CODES)}
    errors = tuple(measure.fc_error_pct(centres[cap]) for cap in range(CAP_CODES))
    return errors, measure.best_cap_code(centres)


@dataclass(frozen=True)
class Detector:
    threshold: float = THRESHOLD
    delay: float = COMPARATOR_DELAY

    def __post_init__(self):
        _finite("threshold", self.threshold, positive=True)
        _finite("delay", self.delay)
        if not 0 <= self.delay < DECISION_CYCLE * CLOCK_PERIOD:
            raise ValueError(f"comparator delay out of range: {self.delay!r}")


@dataclass(frozen=True)
class Tank:
    """Net conductance, capacitance and ring limit of the tank at each tail code."""
    gnet: tuple
    capacitance: tuple
    ring_limit: tuple
    slice_gmn: tuple

    def __post_init__(self):
        for name in ("gnet", "capacitance", "ring_limit"):
            values = getattr(self, name)
            if values is None or len(values) != CODES:
                raise ValueError(f"{name} needs {CODES} codes")
            for value in values:
                if name == "ring_limit":
                    _nonnegative(name, value)
                else:
                    _finite(name, value, positive=(name == "capacitance"))
        if self.slice_gmn is None or len(self.slice_gmn) != SLICES:
            raise ValueError(f"slice_gmn needs {SLICES} slices")
        for value in self.slice_gmn:
            _finite("slice_gmn", value, positive=True)

    @classmethod
    def from_point(cls, point, cap, slice_factors=None):
        """The model point's tank at a capacitor code, each slice scaled by its mismatch factor."""
        slices = [_finite("slice_gmn", value, positive=True) for value in point.slice_gmn]
        if len(slices) != SLICES:
            raise ValueError(f"point gives {len(slices)} slices")
        factors = [1.0] * SLICES if slice_factors is None else [_finite("factor", f, True) for f in slice_factors]
        if len(factors) != SLICES:
            raise ValueError("one factor per slice")
        gnet, capacitance, ring_limit = [], [], []
        for code in range(CODES):
            shift = sum(slices[bit] * (factors[bit] - 1) for bit in range(SLICES) if code >> bit & 1)
            gnet.append(_finite("gnet", point.gnet(code, cap)) - shift)
            capacitance.append(_finite("capacitance", point.capacitance(code, cap), positive=True))
            ring_limit.append(_nonnegative("ring_limit", point.ring_limit(code, cap)))
        scaled = tuple(s * f for s, f in zip(slices, factors))
        return cls(tuple(gnet), tuple(capacitance), tuple(ring_limit), scaled)

    def with_g0(self, g0):
        """The same slices on a tank of another net conductance at code 0."""
        shift = _finite("g0", g0) - self.gnet[0]
        return replace(self, gnet=tuple(value + shift for value in self.gnet))

    def gmn(self, code):
        return self.gnet[0] - self.gnet[code]

    def q(self, code):
        """Loaded Q of a code, w0 C / gnet with w0 from the code's own capacitance (negative when growing)."""
        return math.sqrt(self.capacitance[code] / L_TANK) / self.gnet[code]

    def pole_onset(self):
        """Lowest code whose pole pair is in the right half plane, None if none."""
        for code in range(CODES):
            if self.gnet[code] < 0:
                return code
        return None


def det_trace(tank, a0, detector, code):
    """det at the closing edge of each cycle of a trial at a code, cycle 0 being the burst."""
    trace = []
    for cycle in range(TRACE_CYCLES):
        seen = cycle * CLOCK_PERIOD - detector.delay
        if seen < 0:
            trace.append(0)
            continue
        level = envelope(a0, tank.gnet[code], tank.capacitance[code], tank.ring_limit[code], seen)
        trace.append(int(level > detector.threshold))
    return trace


def oscillates(tank, a0, detector, code):
    return bool(det_trace(tank, a0, detector, code)[DECISION_CYCLE])


def detector_onset(decide):
    """Lowest code that a decision function calls oscillating, None if none."""
    for code in range(CODES):
        if decide(code):
            return code
    return None


def reference_search(decide):
    """Trial codes of the successive-approximation search and c, the largest stable code found."""
    result = 0
    trials = []
    for bit in reversed(range(TRIALS)):
        trial = result | 1 << bit
        trials.append(trial)
        if not decide(trial):
            result = trial
    return trials, result


def held_from_onset(onset):
    """Held code and error flag for an onset (None when no code oscillates)."""
    if onset is None or onset <= 2:
        return 0, True
    return onset - 2, False


def held_from_search(largest_stable):
    """Held code and error flag from c, the largest code the search found stable, as limqa_cal takes them."""
    return held_from_onset(None if largest_stable == CODES - 1 else largest_stable + 1)


@dataclass
class Trial:
    """One tank, detector and burst, with the search's expected answers on it."""
    tank: Tank
    a0: float
    detector: Detector
    force: int = 0  # 1 det stuck low, 2 stuck high

    def __post_init__(self):
        a0 = _finite("a0", self.a0, positive=True)
        if not BURST_RANGE[0] - 1e-12 <= a0 <= BURST_RANGE[1] + 1e-12:
            raise ValueError(f"burst envelope {a0!r} outside {BURST_RANGE}")
        if self.force not in (0, 1, 2):
            raise ValueError(f"unknown detector fault {self.force!r}")

    def decide(self, code):
        if self.force:
            return self.force == 2
        return oscillates(self.tank, self.a0, self.detector, code)

    def traces(self):
        if self.force:
            return [[self.force - 1] * TRACE_CYCLES for _ in range(CODES)]
        return [det_trace(self.tank, self.a0, self.detector, code) for code in range(CODES)]

    def onset(self):
        return detector_onset(self.decide)

    def search(self):
        return reference_search(self.decide)

    def held(self):
        """Held code and error flag that the search leaves."""
        return held_from_search(self.search()[1])

    def early_hold(self):
        """True when the held code sits below the pole onset less two, a stable code having rung past the decision."""
        code, error = self.held()
        pole = self.tank.pole_onset()
        return not error and not self.force and pole is not None and code < pole - 2

    def rings(self):
        """det at the ring check's decision, the tank at tail code 2 after a negm-level burst."""
        if self.force:
            return self.force == 2
        return bool(det_trace(self.tank, self.a0, self.detector, TRACK_TAIL)[RING_SAMPLE])


def calibrate(point, cap):
    """Held code, error flag and trial of the search on a model point at a capacitor code, nominal burst and detector."""
    trial = Trial(Tank.from_point(point, cap), BURST_TUNED, Detector())
    code, error = trial.held()
    return code, error, trial


@dataclass
class Case:
    name: str
    trial: Trial
    first: Trial = None  # the calibration that a start pulse interrupts
    mode: int = 1
    mode_cycle: int = NO_CYCLE
    start_cycle: int = NO_CYCLE
    start_width: int = 1
    reset_cycle: int = NO_CYCLE
    point: str = None  # the model point a grid or mismatch case was drawn on
    seed: int = 1
    nominal: bool = False
    point_onset: int = None
    track: int = 0
    first_track: int = None  # track of the interrupted calibration, the same as track when None
    cap_in: int = 0
    cap_in_later: int = 0
    cap_in_cycle: int = NO_CYCLE
    track_cycle: int = NO_CYCLE
    tables: CapTables = None
    residual: int = 0  # RECT_UNIT, either sign
    errors: tuple = None  # centre error at every bank code, for the grid's searched codes
    best_cap: int = None

    def __post_init__(self):
        if self.first_track is None:
            self.first_track = self.track
        if (self.track or self.first_track) and self.tables is None:
            raise ValueError(f"{self.name}: a tracking case needs its rect tables")
        for value in (self.cap_in, self.cap_in_later):
            if not 0 <= value < CAP_CODES:
                raise ValueError(f"{self.name}: cap_in {value!r} outside the bank")

    def final_cap_in(self):
        return self.cap_in_later if self.cap_in_cycle != NO_CYCLE else self.cap_in

    def calibration(self, trial, track):
        """Capacitor pairs, searched code, negm trial codes, held code and error of one calibration."""
        pairs, found, ring = [], None, False
        if track:
            stuck = trial.force == 2 if trial.force else None
            pairs, found, ring = cap_search(self.tables, self.residual, trial.rings(), stuck)
        if ring:
            return {"pairs": pairs, "found": None, "ring": True, "trials": [], "onset": None,
                    "code": 0, "error": True}
        onset = trial.onset()
        code, error = held_from_onset(onset)
        return {"pairs": pairs, "found": None if error else found, "ring": False, "trials": trial.search()[0],
                "onset": onset, "code": code, "error": error}

    def expected(self):
        """Trial codes, held code, error and bank code from the tank and detector model."""
        want = self.calibration(self.trial, self.track)
        want["cap"] = want["found"] if want["found"] is not None else self.final_cap_in()
        want["first"], want["first_pairs"] = [], []
        if self.first is not None:
            if self.start_cycle != NO_CYCLE:
                last_cycle = self.start_cycle + START_LAG
            else:
                last_cycle = self.reset_cycle
            first = self.calibration(self.first, self.first_track)
            # trials begun by the cut, each capacitor code once it drives the bank
            negm_start = SEARCH_CYCLES + ZERO_CYCLES if self.first_track else ZERO_CYCLES
            for index, (a, b) in enumerate(first["pairs"]):
                begin = ZERO_CYCLES + index * CAP_TRIAL_CYCLES
                want["first_pairs"].append((a if begin <= last_cycle else NOT_SEEN,
                                            b if begin + ON_A_CYCLES <= last_cycle else NOT_SEEN))
            # a cut before the first burst leaves no trial (floor division gives -1)
            last_trial = max(min((last_cycle - negm_start) // TRIAL_CYCLES, TRIALS - 1), -1)
            want["first"] = first["trials"][:last_trial + 1]
        return want

    def extra_error(self, cap):
        """Centre error of a searched code beyond the best code's, in percentage points."""
        return self.errors[cap] - self.errors[self.best_cap]


def _label(corner, vdd, temp):
    return f"{corner}_{vdd:.2f}V_{int(round(temp)):+d}C"


def point_cases(label, point, rng, sources):
    """Nominal, both extremes and seeded mismatch draws on one model point, with track low and high.

    Each tracking case runs at the comparator's residual of either sign.
    """
    cap = point.best_cap()
    nominal = Tank.from_point(point, cap)
    onset = point.onset(cap)
    errors, best = centre_errors(point)
    cap_in = CAP_CODES - 1 - cap
    drawn = [
        (f"{label}_nominal", Trial(nominal, BURST_TUNED, Detector()), None),
        (f"{label}_ringing", Trial(nominal, BURST_RANGE[1], Detector(THRESHOLD_RANGE[0])), None),
        (f"{label}_faint", Trial(nominal, BURST_RANGE[0], Detector(THRESHOLD_RANGE[1])), None),
    ]
    for draw in range(DRAWS):
        sigma = [SLICE_SIGMA_UNIT / math.sqrt(2 ** bit) for bit in range(SLICES)]
        factors = [1 + rng.normal(0, s) for s in sigma]
        threshold = float(np.clip(THRESHOLD + rng.normal(0, THRESHOLD_SIGMA), *THRESHOLD_RANGE))
        delay = COMPARATOR_DELAY * (1 + rng.uniform(-DELAY_SPREAD, DELAY_SPREAD))
        tuned = rng.uniform(BURST_TUNED, BURST_RANGE[1])
        a0 = burst_amplitude(rng.uniform(-DETUNE_EDGE, DETUNE_EDGE), tuned)
        tank = Tank.from_point(point, cap, factors)
        drawn.append((f"{label}_draw{draw}", Trial(tank, a0, Detector(threshold, delay)), factors))

    cases = []
    for name, trial, factors in drawn:
        cases.append(Case(name, trial, point=label, cap_in=cap_in, nominal=name.endswith("_nominal"),
                          point_onset=onset if name.endswith("_nominal") else None))
    for name, trial, factors in drawn:
        tables = CapTables.from_point(point, sources, factors)
        for sign, suffix in ((1, "plus"), (-1, "minus")):
            cases.append(Case(f"{name}_track_{suffix}", trial, point=label, cap_in=cap_in, track=1,
                              tables=tables, residual=residual_counts(sign), errors=errors, best_cap=best))
    return cases


def error_cases(tank, tables):
    """Onsets at and past the ends of the code range, and a stuck detector, with track low and high."""
    slices = tank.slice_gmn
    full = sum(slices)
    ring = Detector()
    trials = [
        ("onset_1", Trial(tank.with_g0(slices[0] / 2), BURST_TUNED, ring)),
        ("onset_2", Trial(tank.with_g0((slices[0] + slices[1]) / 2), BURST_TUNED, ring)),
        ("onset_3", Trial(tank.with_g0(slices[1] + slices[0] / 2), BURST_TUNED, ring)),
        ("onset_31", Trial(tank.with_g0(full - slices[0] / 2), BURST_TUNED, ring)),
        ("no_onset", Trial(tank.with_g0(1.2 * full), BURST_TUNED, ring)),
        ("det_stuck_low", Trial(tank, BURST_TUNED, ring, force=1)),
        ("det_stuck_high", Trial(tank, BURST_TUNED, ring, force=2)),
    ]
    cases = [Case(name, trial, tables=tables, cap_in=5) for name, trial in trials]
    cases += [Case(f"{name}_track", trial, tables=tables, cap_in=5, track=1,
                   residual=residual_counts(1)) for name, trial in trials]
    return cases


def sequence_cases(tank, tables):
    """Mode changes, start pulses and resets inside the calibration, and a calibration begun in WIDE.

    Each lands somewhere the logic does something: an auto-zero cycle, a burst, the edge
    that samples det, the decision edge, the tail-off cycles, and the edge into HOLD. With
    track high, mode, start and reset also land on every cycle of every capacitor trial.
    """
    trial = Trial(tank, BURST_TUNED, Detector())
    other = Trial(tank.with_g0(sum(tank.slice_gmn) - tank.slice_gmn[0] / 2), BURST_TUNED, Detector())

    def cycle(index, phase):
        return ZERO_CYCLES + index * TRIAL_CYCLES + phase

    def plain(name, **options):
        return Case(name, trial, tables=tables, cap_in=options.pop("cap_in", 6), **options)

    cases = [plain("wide_calibration", mode=0)]
    for index in range(TRIALS):
        cases.append(plain(f"mode_trial{index}", mode_cycle=cycle(index, 3 + index)))
        cases.append(plain(f"start_trial{index}", first=other, start_cycle=cycle(index, 1 + 2 * index)))

    # mode, cycle by cycle where it may change
    for name, at in (("zero0", 0), ("zero1", 1), ("sample1", cycle(1, DECISION_CYCLE)),
                     ("decide2", cycle(2, DECIDE_PHASE)), ("tail_off3", cycle(3, TAIL_OFF_PHASE)),
                     ("last4", cycle(4, TRIAL_CYCLES - 1))):
        cases.append(plain(f"mode_{name}", mode_cycle=at))

    # start rises in the named cycle, and the restart lands START_LAG cycles later
    # (-1 is the cycle in which reset is released)
    for name, at in (("reset_release", -1), ("zero0", 0), ("zero1", 1),
                     ("sample1", cycle(1, DECISION_CYCLE)), ("decide2", cycle(2, DECIDE_PHASE)),
                     ("before_tail_off0", cycle(0, TAIL_OFF_PHASE - START_LAG)),
                     ("tail_off3", cycle(3, TAIL_OFF_PHASE)), ("tail_off_last0", cycle(0, TRIAL_CYCLES - 1)),
                     ("into_hold", cycle(4, TRIAL_CYCLES - 1 - START_LAG)),
                     ("tail_off", cycle(4, TAIL_OFF_PHASE))):
        cases.append(plain(f"start_{name}", first=other, start_cycle=at))
    cases.append(plain("start_after_done", first=other, start_cycle=CALIBRATION_CYCLES + 2, start_width=2))

    # reset in the middle of a calibration
    for name, at in (("zero0", 0), ("zero1", 1), ("burst0", cycle(0, 0)), ("wait1", cycle(1, 5)),
                     ("sample2", cycle(2, DECISION_CYCLE)), ("decide3", cycle(3, DECIDE_PHASE)),
                     ("tail_off4", cycle(4, TAIL_OFF_PHASE)), ("last4", cycle(4, TRIAL_CYCLES - 1))):
        cases.append(plain(f"reset_{name}", first=other, reset_cycle=at))

    # cap_in and track while a calibration with track low runs
    cases.append(plain("cap_in_follows", cap_in=6, cap_in_later=9, cap_in_cycle=cycle(2, 4)))
    cases.append(plain("track_rises_late", track_cycle=1))
    return cases + tracking_cases(trial, other, tables)


def tracking_cases(trial, other, tables):
    """Sequences of calibrations with track high, and changes between track low and high."""
    residual = residual_counts(1)
    after = TRACK_CALIBRATION_CYCLES + 2
    negm = SEARCH_CYCLES + ZERO_CYCLES

    def tracking(name, **options):
        options.setdefault("track", 1)
        return Case(name, trial, tables=tables, residual=residual, cap_in=options.pop("cap_in", 3), **options)

    cases = [tracking("track_calibration"), tracking("track_wide_calibration", mode=0)]

    # every cycle of every capacitor trial, then the auto-zero before the negm search
    # and its first burst
    for index in range(CAP_TRIALS):
        for phase in range(CAP_TRIAL_CYCLES):
            at = ZERO_CYCLES + index * CAP_TRIAL_CYCLES + phase
            label = f"cap{index}_phase{phase}"
            cases.append(tracking(f"mode_{label}", mode_cycle=at))
            cases.append(tracking(f"start_{label}", first=other, start_cycle=at - START_LAG))
            cases.append(tracking(f"reset_{label}", first=other, reset_cycle=at))
    for at in (SEARCH_CYCLES, SEARCH_CYCLES + 1, negm):
        cases.append(tracking(f"start_track_cycle{at}", first=other, start_cycle=at - START_LAG))
        cases.append(tracking(f"reset_track_cycle{at}", first=other, reset_cycle=at))
    cases.append(tracking("start_track_before_release", first=other, start_cycle=-1))
    cases.append(tracking("start_track_in_negm", first=other, start_cycle=negm + TRIAL_CYCLES + 4))
    cases.append(tracking("start_track_after_done", first=other, start_cycle=after, start_width=2))

    # track changes between calibrations, and inside one where it must not act
    cases.append(tracking("track_low_after_high", first=other, first_track=1, track=0, start_cycle=after))
    cases.append(tracking("track_high_after_low", first=other, first_track=0, track=1,
                          start_cycle=CALIBRATION_CYCLES + 2))
    for at in (0, ZERO_CYCLES + 1, ZERO_CYCLES + RING_STEP * CAP_TRIAL_CYCLES, SEARCH_CYCLES, negm + 3):
        cases.append(tracking(f"track_falls_cycle{at}", track_cycle=at))

    # cap_in is only restored on an error
    cases.append(tracking("track_cap_in_moves", cap_in_later=12, cap_in_cycle=ZERO_CYCLES + 9))
    slices = trial.tank.slice_gmn
    ringing = Trial(trial.tank.with_g0((slices[0] + slices[1]) / 2), BURST_TUNED, Detector())
    cases.append(Case("track_ring_cap_in_moves", ringing, tables=tables, residual=residual, track=1,
                      cap_in=4, cap_in_later=11, cap_in_cycle=ZERO_CYCLES + 4))
    cases.append(Case("track_ring_after_search", ringing, first=trial, tables=tables, residual=residual,
                      track=1, cap_in=4, start_cycle=after))
    return cases


def centre_sweep_cases(point, trial, tables):
    """The reference tank's WIDE and tail-code-2 responses with their centre moved across the bank.

    The centre moves in quarter codes at the tt levels, so every split of the search meets
    near ties of either sign.
    """
    cap = point.best_cap()
    quality = {0: point.q(0, cap), TRACK_TAIL: point.q(TRACK_TAIL, cap)}
    cases = []
    for index in range((CAP_CODES - 1) * SWEEP_STEPS_PER_CODE + 1):
        centre = index / SWEEP_STEPS_PER_CODE

        def rect(tail, peak):
            return tuple(int(round(RECT_GAIN * peak ** 2 / (1 + (2 * quality[tail] * BANK_STEP * (code - centre)) ** 2)
                                   / RECT_UNIT)) for code in range(CAP_CODES))

        swept = CapTables(rect(0, COARSE_LEVEL), rect(TRACK_TAIL, FINE_LEVEL))
        errors = tuple(abs(code - centre) * BANK_STEP * 100 for code in range(CAP_CODES))
        best = min(range(CAP_CODES), key=lambda code: errors[code])
        for sign, suffix in ((1, "plus"), (-1, "minus")):
            cases.append(Case(f"sweep_{index:03d}_{suffix}", trial, track=1, cap_in=0, tables=swept,
                              residual=residual_counts(sign), errors=errors, best_cap=best))
    return cases


def build_cases(points, seed):
    """Every case of the bench; points maps (corner, vdd, temp) to a model point."""
    if not points:
        raise ValueError("no model points")
    reference = next((key for key in points if key[0] == "tt" and abs(key[1] - 1.8) < 1e-6 and key[2] == 27),
                     sorted(points)[0])
    point = points[reference]
    sources = Sources.at(point)
    rng = np.random.default_rng(seed)
    cases = []
    for corner, vdd, temp in sorted(points, key=lambda key: (key[0], key[1], key[2])):
        cases += point_cases(_label(corner, vdd, temp), points[(corner, vdd, temp)], rng, sources)
    tank = Tank.from_point(point, point.best_cap())
    tables = CapTables.from_point(point, sources)
    cases += error_cases(tank, tables) + sequence_cases(tank, tables)
    cases += centre_sweep_cases(point, Trial(tank, BURST_TUNED, Detector()), tables)
    for number, case in enumerate(cases):
        case.seed = seed * 1000 + number + 1
    return cases
