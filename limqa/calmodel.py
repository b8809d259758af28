"""Tank and detector model of the calibration trials, and the cases of the logic bench."""

import math
from dataclasses import dataclass, replace

import numpy as np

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
# cycles the old calibration runs on after start rises, while start crosses its synchroniser
START_LAG = 2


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

    def expected(self):
        """Trial codes, held code and error from the tank and detector model."""
        onset = self.trial.onset()
        code, error = held_from_onset(onset)
        trials, _ = self.trial.search()
        first = []
        if self.first is not None:
            if self.start_cycle != NO_CYCLE:
                last_cycle = self.start_cycle + START_LAG
            else:
                last_cycle = self.reset_cycle
            # a cut before the first burst leaves no trial (floor division gives -1)
            last_trial = min((last_cycle - ZERO_CYCLES) // TRIAL_CYCLES, TRIALS - 1)
            first = self.first.search()[0][:last_trial + 1]
        return {"onset": onset, "code": code, "error": error, "trials": trials, "first": first}


def _label(corner, vdd, temp):
    return f"{corner}_{vdd:.2f}V_{int(round(temp)):+d}C"


def point_cases(label, point, rng):
    """Nominal, both extremes and seeded mismatch draws on one model point."""
    cap = point.best_cap()
    nominal = Tank.from_point(point, cap)
    onset = point.onset(cap)
    cases = [
        Case(f"{label}_nominal", Trial(nominal, BURST_TUNED, Detector()), nominal=True, point_onset=onset,
             point=label),
        Case(f"{label}_ringing", Trial(nominal, BURST_RANGE[1], Detector(THRESHOLD_RANGE[0])), point=label),
        Case(f"{label}_faint", Trial(nominal, BURST_RANGE[0], Detector(THRESHOLD_RANGE[1])), point=label),
    ]
    for draw in range(DRAWS):
        sigma = [SLICE_SIGMA_UNIT / math.sqrt(2 ** bit) for bit in range(SLICES)]
        factors = [1 + rng.normal(0, s) for s in sigma]
        threshold = float(np.clip(THRESHOLD + rng.normal(0, THRESHOLD_SIGMA), *THRESHOLD_RANGE))
        delay = COMPARATOR_DELAY * (1 + rng.uniform(-DELAY_SPREAD, DELAY_SPREAD))
        tuned = rng.uniform(BURST_TUNED, BURST_RANGE[1])
        a0 = burst_amplitude(rng.uniform(-DETUNE_EDGE, DETUNE_EDGE), tuned)
        tank = Tank.from_point(point, cap, factors)
        cases.append(Case(f"{label}_draw{draw}", Trial(tank, a0, Detector(threshold, delay)), point=label))
    return cases


def error_cases(tank):
    """Onsets at and past the ends of the code range, and a stuck detector."""
    slices = tank.slice_gmn
    full = sum(slices)
    ring = Detector()
    return [
        Case("onset_1", Trial(tank.with_g0(slices[0] / 2), BURST_TUNED, ring)),
        Case("onset_2", Trial(tank.with_g0((slices[0] + slices[1]) / 2), BURST_TUNED, ring)),
        Case("onset_3", Trial(tank.with_g0(slices[1] + slices[0] / 2), BURST_TUNED, ring)),
        Case("onset_31", Trial(tank.with_g0(full - slices[0] / 2), BURST_TUNED, ring)),
        Case("no_onset", Trial(tank.with_g0(1.2 * full), BURST_TUNED, ring)),
        Case("det_stuck_low", Trial(tank, BURST_TUNED, ring, force=1)),
        Case("det_stuck_high", Trial(tank, BURST_TUNED, ring, force=2)),
    ]


def sequence_cases(tank):
    """Mode changes, start pulses and resets inside the calibration, and a calibration begun in WIDE.

    Each lands somewhere the logic does something: an auto-zero cycle, a burst, the edge
    that samples det, the decision edge, the tail-off cycles, and the edge into HOLD.
    """
    trial = Trial(tank, BURST_TUNED, Detector())
    other = Trial(tank.with_g0(sum(tank.slice_gmn) - tank.slice_gmn[0] / 2), BURST_TUNED, Detector())

    def cycle(index, phase):
        return ZERO_CYCLES + index * TRIAL_CYCLES + phase

    cases = [Case("wide_calibration", trial, mode=0)]
    for index in range(TRIALS):
        cases.append(Case(f"mode_trial{index}", trial, mode_cycle=cycle(index, 3 + index)))
        cases.append(Case(f"start_trial{index}", trial, first=other, start_cycle=cycle(index, 1 + 2 * index)))

    # mode, cycle by cycle where it may change
    for name, at in (("zero0", 0), ("zero1", 1), ("sample1", cycle(1, DECISION_CYCLE)),
                     ("decide2", cycle(2, DECIDE_PHASE)), ("tail_off3", cycle(3, TAIL_OFF_PHASE)),
                     ("last4", cycle(4, TRIAL_CYCLES - 1))):
        cases.append(Case(f"mode_{name}", trial, mode_cycle=at))

    # start rises in the named cycle, and the restart lands START_LAG cycles later
    # (-1 is the cycle in which reset is released)
    for name, at in (("reset_release", -1), ("zero0", 0), ("zero1", 1),
                     ("sample1", cycle(1, DECISION_CYCLE)), ("decide2", cycle(2, DECIDE_PHASE)),
                     ("before_tail_off0", cycle(0, TAIL_OFF_PHASE - START_LAG)),
                     ("tail_off3", cycle(3, TAIL_OFF_PHASE)), ("tail_off_last0", cycle(0, TRIAL_CYCLES - 1)),
                     ("into_hold", cycle(4, TRIAL_CYCLES - 1 - START_LAG)),
                     ("tail_off", cycle(4, TAIL_OFF_PHASE))):
        cases.append(Case(f"start_{name}", trial, first=other, start_cycle=at))
    cases.append(Case("start_after_done", trial, first=other, start_cycle=CALIBRATION_CYCLES + 2,
                      start_width=2))

    # reset in the middle of a calibration
    for name, at in (("zero0", 0), ("zero1", 1), ("burst0", cycle(0, 0)), ("wait1", cycle(1, 5)),
                     ("sample2", cycle(2, DECISION_CYCLE)), ("decide3", cycle(3, DECIDE_PHASE)),
                     ("tail_off4", cycle(4, TAIL_OFF_PHASE)), ("last4", cycle(4, TRIAL_CYCLES - 1))):
        cases.append(Case(f"reset_{name}", trial, first=other, reset_cycle=at))
    return cases


def build_cases(points, seed):
    """Every case of the bench; points maps (corner, vdd, temp) to a model point."""
    if not points:
        raise ValueError("no model points")
    rng = np.random.default_rng(seed)
    cases = []
    for corner, vdd, temp in sorted(points, key=lambda key: (key[0], key[1], key[2])):
        cases += point_cases(_label(corner, vdd, temp), points[(corner, vdd, temp)], rng)
    reference = next((key for key in points if key[0] == "tt" and abs(key[1] - 1.8) < 1e-6 and key[2] == 27),
                     sorted(points)[0])
    point = points[reference]
    tank = Tank.from_point(point, point.best_cap())
    cases += error_cases(tank) + sequence_cases(tank)
    for number, case in enumerate(cases):
        case.seed = seed * 1000 + number + 1
    return cases
