import math

import pytest

from limqa import calmodel
from limqa.calmodel import CapTables, Detector, Tank, Trial
from limqa.measure import L_TANK

C = 1.12e-12
LSB = 57e-6
C_915 = 1 / ((2 * math.pi * 915e6) ** 2 * L_TANK)


class Point:
    """A model point with binary slices, a flat capacitance and a 1 V ring limit.

    The bank only moves the tank's resonance, in steps of 1.62% of C with cap_code at 915 MHz,
    for the capacitor trials' response.
    """

    def __init__(self, g0=260e-6, lsb=LSB, cap_code=7):
        self.slice_gmn = [lsb * 2 ** bit for bit in range(5)]
        self._g0 = g0
        self.cap_code = cap_code

    def bank_capacitance(self, cap):
        return C_915 * (1 + 0.0162 * (cap - self.cap_code))

    def tank(self, tail, cap, f):
        w = 2 * math.pi * f
        return self.gnet(tail, cap) + 1j * (w * self.bank_capacitance(cap) - 1 / (w * L_TANK))

    def interpolate(self, name, f):
        return {"match": 1.9, "gm": 6e-3}[name]

    def f0(self, tail, cap):
        return 1 / (2 * math.pi * math.sqrt(L_TANK * self.bank_capacitance(cap)))

    def q(self, tail, cap):
        return 2 * math.pi * self.f0(tail, cap) * self.bank_capacitance(cap) / self.gnet(tail, cap)

    def calibrate(self):
        return {"held": calmodel.calibrate(self, self.cap_code)[0]}

    def gmn(self, tail):
        return sum(self.slice_gmn[bit] for bit in range(5) if tail >> bit & 1)

    def gnet(self, tail, cap):
        return self._g0 - self.gmn(tail)

    def capacitance(self, tail, cap):
        return C

    def ring_limit(self, tail, cap):
        return 1.0

    def onset(self, cap):
        return next((tail for tail in range(32) if self.gnet(tail, cap) < 0), None)

    def best_cap(self):
        return self.cap_code


def tank(g0):
    return Tank.from_point(Point(g0=g0), 7)


# envelope

def test_envelope_decays_at_g_over_2c():
    assert calmodel.envelope(40e-3, 10e-6, C, 1.0, 800e-9) == pytest.approx(1.124626e-3, rel=1e-5)


def test_envelope_grows_when_gnet_negative():
    assert calmodel.envelope(40e-3, -2e-6, C, 1.0, 800e-9) == pytest.approx(81.70908e-3, rel=1e-5)


def test_envelope_stops_at_ring_limit():
    assert calmodel.envelope(40e-3, -100e-6, C, 0.8, 800e-9) == pytest.approx(0.8)


def test_envelope_at_burst_end():
    assert calmodel.envelope(33e-3, 50e-6, C, 1.0, 0.0) == pytest.approx(33e-3)


def test_burst_amplitude_at_detune_edge():
    assert calmodel.burst_amplitude(0.0) == pytest.approx(40e-3)
    assert calmodel.burst_amplitude(0.007) == pytest.approx(28e-3)
    assert calmodel.burst_amplitude(-0.007) == pytest.approx(28e-3)


# detector at the decision time

def test_barely_stable_code_rings_above_threshold():
    # 3 uS left: 13.7 mV at 800 ns; read one cycle late it would be 11.98 mV
    assert calmodel.oscillates(tank(4 * LSB + 3e-6), 40e-3, Detector(), 4)


def test_stable_code_falls_below_threshold():
    # 4 uS left: 9.59 mV at 800 ns
    assert not calmodel.oscillates(tank(4 * LSB + 4e-6), 40e-3, Detector(), 4)


def test_trace_of_a_decaying_code():
    trace = calmodel.det_trace(tank(260e-6), 40e-3, Detector(), 0)
    assert trace == [0, 1] + [0] * 14


def test_trace_of_a_growing_code():
    trace = calmodel.det_trace(tank(260e-6), 28e-3, Detector(18e-3), 5)
    assert trace == [0] + [1] * 15


def test_threshold_decides():
    stable = tank(4 * LSB + 3e-6)
    assert calmodel.oscillates(stable, 40e-3, Detector(13.6e-3), 4)
    assert not calmodel.oscillates(stable, 40e-3, Detector(13.8e-3), 4)


# onsets and the search

def test_pole_and_detector_onsets():
    ringing = Trial(tank(4 * LSB + 3e-6), 40e-3, Detector())
    assert ringing.tank.pole_onset() == 5
    assert ringing.onset() == 4
    quiet = Trial(tank(4 * LSB + 20e-6), 40e-3, Detector())
    assert quiet.tank.pole_onset() == 5
    assert quiet.onset() == 5


def test_reference_search():
    assert calmodel.reference_search(lambda code: code >= 5) == ([16, 8, 4, 6, 5], 4)
    assert calmodel.reference_search(lambda code: False) == ([16, 24, 28, 30, 31], 31)
    assert calmodel.reference_search(lambda code: True) == ([16, 8, 4, 2, 1], 0)


@pytest.mark.parametrize("onset", range(1, 32))
def test_search_ends_one_below_onset(onset):
    _, result = calmodel.reference_search(lambda code: code >= onset)
    assert result == onset - 1


@pytest.mark.parametrize("onset, held", [(31, (29, False)), (5, (3, False)), (3, (1, False)),
                                         (2, (0, True)), (1, (0, True)), (0, (0, True)), (None, (0, True))])
def test_held_from_onset(onset, held):
    assert calmodel.held_from_onset(onset) == held


@pytest.mark.parametrize("largest_stable, held", [(31, (0, True)), (30, (29, False)), (4, (3, False)),
                                                  (2, (1, False)), (1, (0, True)), (0, (0, True))])
def test_held_from_search(largest_stable, held):
    assert calmodel.held_from_search(largest_stable) == held


def test_ringing_stable_code_holds_early():
    ringing = Trial(tank(4 * LSB + 3e-6), 40e-3, Detector())
    assert ringing.held() == (2, False)
    assert ringing.early_hold()
    quiet = Trial(tank(4 * LSB + 20e-6), 40e-3, Detector())
    assert quiet.held() == (3, False)
    assert not quiet.early_hold()


def test_stuck_or_failed_search_is_no_early_hold():
    assert not Trial(tank(4 * LSB + 3e-6), 40e-3, Detector(), force=2).early_hold()
    assert not Trial(tank(LSB + 3e-6), 40e-3, Detector()).early_hold()


def test_q_of_a_code():
    # w0 C = 6.44 mS at 1.12 pF and 27 nH
    stable = tank(260e-6)
    assert stable.q(0) == pytest.approx(6.4406e-3 / 260e-6, rel=1e-4)
    assert stable.q(4) == pytest.approx(6.4406e-3 / (260e-6 - 4 * LSB), rel=1e-4)
    assert stable.q(5) < 0


def test_calibrate_a_point():
    assert calmodel.calibrate(Point(g0=4 * LSB + 3e-6), 7)[:2] == (2, False)
    assert calmodel.calibrate(Point(g0=4 * LSB + 20e-6), 7)[:2] == (3, False)


def test_stuck_detector():
    assert Trial(tank(260e-6), 40e-3, Detector(), force=2).onset() == 0
    assert Trial(tank(260e-6), 40e-3, Detector(), force=1).onset() is None


def test_slice_mismatch_moves_only_its_codes():
    point = Point()
    scaled = Tank.from_point(point, 7, [1.0, 1.0, 1.1, 1.0, 1.0])
    assert scaled.gnet[3] == pytest.approx(point.gnet(3, 7))
    assert scaled.gnet[4] == pytest.approx(point.gnet(4, 7) - 0.1 * 4 * LSB)
    assert scaled.gnet[7] == pytest.approx(point.gnet(7, 7) - 0.1 * 4 * LSB)


def test_with_g0_keeps_slices():
    moved = tank(260e-6).with_g0(100e-6)
    assert moved.gnet[0] == pytest.approx(100e-6)
    assert moved.gmn(5) == pytest.approx(5 * LSB)


# cases

def points():
    return {(corner, vdd, temp): Point(g0=g0)
            for corner, g0 in (("tt", 260e-6), ("ss", 240e-6), ("ff", 300e-6))
            for vdd in (1.62, 1.8, 1.98) for temp in (-40, 27, 85)}


def test_cases_repeat_with_their_seed():
    first = calmodel.build_cases(points(), 3)
    again = calmodel.build_cases(points(), 3)
    assert [case.name for case in first] == [case.name for case in again]
    assert [case.trial.a0 for case in first] == [case.trial.a0 for case in again]
    assert len({case.name for case in first}) == len(first)


def test_error_cases_expect_error():
    cases = {case.name: case for case in calmodel.build_cases(points(), 3)}
    for name in ("onset_1", "onset_2", "no_onset", "det_stuck_low", "det_stuck_high"):
        assert cases[name].expected()["error"], name
    assert cases["onset_3"].expected()["code"] == 1
    assert cases["onset_31"].expected()["code"] == 29


def test_start_case_expects_interrupted_trials():
    cases = {case.name: case for case in calmodel.build_cases(points(), 3)}
    assert cases["start_trial2"].expected()["first"] == [16, 24, 28]
    assert cases["start_after_done"].expected()["first"] == [16, 24, 28, 30, 31]


def test_interrupted_cases_expect_the_trials_seen_before():
    cases = {case.name: case for case in calmodel.build_cases(points(), 3)}
    expected = {
        "start_reset_release": [],          # restart lands on the second auto-zero cycle
        "start_zero1": [16],                 # the first burst goes out before the restart
        "start_decide2": [16, 24, 28],
        "start_into_hold": [16, 24, 28, 30, 31],
        "reset_zero1": [],
        "reset_burst0": [16],
        "reset_decide3": [16, 24, 28, 30],
        "reset_last4": [16, 24, 28, 30, 31],
    }
    for name, first in expected.items():
        assert cases[name].expected()["first"] == first, name
        assert cases[name].expected()["trials"] == [16, 8, 4, 6, 5], name


def test_sequence_cases_reach_every_phase_that_acts():
    every = calmodel.sequence_cases(tank(260e-6), peaked(7))
    names = [case.name for case in every]
    assert len(names) == len(set(names))
    cases = [case for case in every if not case.track and not case.first_track]

    def landed(cycles):
        """Auto-zero cycles by number, trial cycles by phase."""
        return {("zero", at) if at < calmodel.ZERO_CYCLES else
                ("phase", (at - calmodel.ZERO_CYCLES) % calmodel.TRIAL_CYCLES)
                for at in cycles if at < calmodel.CALIBRATION_CYCLES}

    acting = {("phase", calmodel.DECISION_CYCLE), ("phase", calmodel.DECIDE_PHASE),
              ("phase", calmodel.TAIL_OFF_PHASE), ("phase", calmodel.TRIAL_CYCLES - 1)}
    modes = landed(case.mode_cycle for case in cases)
    resets = landed(case.reset_cycle for case in cases)
    starts = landed(case.start_cycle for case in cases if case.start_cycle >= 0)
    restarts = landed(case.start_cycle + calmodel.START_LAG for case in cases)
    assert acting | {("zero", 0), ("zero", 1)} <= modes
    assert acting | {("zero", 0), ("zero", 1), ("phase", 0)} <= resets
    assert acting | {("zero", 0), ("zero", 1)} <= starts
    assert acting | {("zero", 1)} <= restarts


def test_grid_cases_name_their_point():
    cases = calmodel.build_cases(points(), 3)
    on_grid = [case for case in cases if case.point is not None]
    # each case once with track low and twice with track high, at either residual
    assert len(on_grid) == 3 * 27 * (3 + calmodel.DRAWS)
    assert all(case.name.startswith(case.point) for case in on_grid)


def test_nominal_case_keeps_the_point_onset():
    cases = {case.name: case for case in calmodel.build_cases(points(), 3)}
    case = cases["tt_1.80V_+27C_nominal"]
    assert case.point_onset == 5
    assert case.trial.tank.pole_onset() == 5


# garbled or missing input

@pytest.mark.parametrize("arguments", [
    (None, 10e-6, C, 1.0, 800e-9),
    (40e-3, float("nan"), C, 1.0, 800e-9),
    (-40e-3, 10e-6, C, 1.0, 800e-9),
    (40e-3, 10e-6, 0.0, 1.0, 800e-9),
    (40e-3, 10e-6, C, 1.0, -1e-9),
    (40e-3, "fast", C, 1.0, 800e-9),
])
def test_envelope_refuses(arguments):
    with pytest.raises(ValueError):
        calmodel.envelope(*arguments)


def test_point_with_missing_slice():
    point = Point()
    point.slice_gmn = point.slice_gmn[:4]
    with pytest.raises(ValueError):
        Tank.from_point(point, 7)


def test_point_without_slices():
    point = Point()
    del point.slice_gmn
    with pytest.raises(AttributeError):
        Tank.from_point(point, 7)


def test_point_with_nan_gnet():
    point = Point()
    point.gnet = lambda tail, cap: math.nan
    with pytest.raises(ValueError):
        Tank.from_point(point, 7)


def test_short_tank_refused():
    good = tank(260e-6)
    with pytest.raises(ValueError):
        Tank(good.gnet[:31], good.capacitance, good.ring_limit, good.slice_gmn)


@pytest.mark.parametrize("a0", [5e-3, 0.2, float("inf")])
def test_burst_outside_range_refused(a0):
    with pytest.raises(ValueError):
        Trial(tank(260e-6), a0, Detector())


@pytest.mark.parametrize("threshold", [-12e-3, 0.0, None])
def test_bad_threshold_refused(threshold):
    with pytest.raises(ValueError):
        Detector(threshold)


def test_no_points_refused():
    with pytest.raises(ValueError):
        calmodel.build_cases({}, 3)


# capacitor search

def peaked(best):
    """rect tables peaking at 10 mV on a bank code, a third lower one code off."""
    table = tuple(int(1e7 / (1 + 0.5 * (code - best) ** 2)) for code in range(16))
    return CapTables(table, table)


@pytest.mark.parametrize("best", range(16))
def test_search_finds_every_peak(best):
    for residual in (100000, -100000):
        pairs, found, ring = calmodel.cap_search(peaked(best), residual, False)
        assert (found, ring) == (best, False)
        assert len(pairs) == calmodel.CAP_TRIALS


def test_search_probes_and_windows():
    pairs, found, _ = calmodel.cap_search(peaked(8), 0, False)
    # 5 vs 10 keeps 7..15, 9 vs 13 keeps 7..12, 8 vs 11 keeps 7..10, ring check on 8,
    # 8 vs 9 keeps 7 and 8, then 7 vs 8
    assert pairs == [(5, 10), (9, 13), (8, 11), (8, 8), (8, 9), (7, 8)]
    assert found == 8


def test_windows_overlap_by_two_codes():
    low, widths = 0, [16]
    for probe in calmodel.PROBES[:calmodel.RING_STEP]:
        width = widths[-1]
        _, _, step_up = probe
        kept = width - step_up
        widths.append(kept)
        assert 2 * kept - width in (2, 3)
    assert widths == [16, 9, 6, 4]


def test_near_tie_goes_by_the_residual():
    flat = CapTables(tuple([1000] * 16), tuple([1000] * 16))
    assert calmodel.cap_search(flat, 1, False)[1] == 0
    assert calmodel.cap_search(flat, -1, False)[1] == 15


def test_ring_check_stops_the_search():
    pairs, found, ring = calmodel.cap_search(peaked(3), 0, True)
    assert ring and found is None
    assert pairs[-1] == (pairs[-1][0], pairs[-1][0])
    assert len(pairs) == calmodel.RING_STEP + 1


def test_stuck_det_runs_to_an_end_of_the_bank():
    assert calmodel.cap_search(peaked(3), 0, False, stuck=False)[1] == 0
    assert calmodel.cap_search(peaked(3), 0, False, stuck=True)[1] == 15


def test_levels_at_the_reference_point():
    point = Point()
    sources = calmodel.Sources.at(point)
    tables = CapTables.from_point(point, sources)
    # the coarse and fine levels on the tank at the best code, through the square law
    assert tables.wide[7] == pytest.approx(calmodel.RECT_GAIN * calmodel.COARSE_LEVEL ** 2 / 1e-9, rel=1e-6)
    assert tables.fine[7] == pytest.approx(calmodel.RECT_GAIN * calmodel.FINE_LEVEL ** 2 / 1e-9, rel=1e-3)
    assert max(range(16), key=lambda code: tables.fine[code]) == 7


def test_slice_mismatch_moves_only_the_fine_table():
    point = Point()
    sources = calmodel.Sources.at(point)
    plain = CapTables.from_point(point, sources)
    drawn = CapTables.from_point(point, sources, [1.0, 1.1, 1.0, 1.0, 1.0])
    assert drawn.wide == plain.wide
    assert drawn.fine[7] > plain.fine[7]


def test_ring_check_reads_tail_code_2():
    assert Trial(tank(LSB + LSB / 2), 40e-3, Detector()).rings()
    assert not Trial(tank(2 * LSB + LSB / 2), 40e-3, Detector()).rings()
    assert Trial(tank(260e-6), 40e-3, Detector(), force=2).rings()


def tracking_case(g0=260e-6, **options):
    trial = Trial(tank(g0), 40e-3, Detector())
    return calmodel.Case("tracking", trial, track=1, tables=peaked(9), cap_in=3, **options)


def test_tracking_case_expects_the_peak():
    want = tracking_case().expected()
    assert want["cap"] == 9 and not want["error"]
    assert want["trials"] == [16, 8, 4, 6, 5]


def test_ring_error_restores_cap_in():
    want = tracking_case(g0=LSB + LSB / 2, cap_in_later=12, cap_in_cycle=5).expected()
    assert want["ring"] and want["error"] and want["code"] == 0
    assert want["cap"] == 12
    assert want["trials"] == []


def test_negm_error_restores_cap_in():
    want = tracking_case(g0=2 * 31 * LSB).expected()
    assert want["error"] and not want["ring"]
    assert want["cap"] == 3


def test_interrupted_tracking_case_expects_the_codes_seen():
    other = Trial(tank(260e-6), 40e-3, Detector())
    # cut in the third cycle on code b of the second trial: its b has been driven
    case = tracking_case(first=other, reset_cycle=calmodel.ZERO_CYCLES + calmodel.CAP_TRIAL_CYCLES + 5)
    first = case.expected()["first_pairs"]
    assert first[:2] == [(5, 10), (9, 13)]
    assert first[2:] == [(calmodel.NOT_SEEN, calmodel.NOT_SEEN)] * 4
    # cut on the last cycle of code a: b not yet seen
    case = tracking_case(first=other, reset_cycle=calmodel.ZERO_CYCLES + 2)
    assert case.expected()["first_pairs"][0] == (5, calmodel.NOT_SEEN)
    assert case.expected()["first"] == []


def test_tracking_calibration_length():
    assert calmodel.TRACK_CALIBRATION_CYCLES == 122
    assert calmodel.RING_ERROR_CYCLES == 34


def test_centre_sweep_covers_the_bank():
    point = Point()
    trial = Trial(Tank.from_point(point, 7), 40e-3, Detector())
    cases = calmodel.centre_sweep_cases(point, trial, None)
    assert len(cases) == 2 * (15 * calmodel.SWEEP_STEPS_PER_CODE + 1)
    assert {case.best_cap for case in cases} == set(range(16))
    for case in cases:
        _, found, _ = calmodel.cap_search(case.tables, case.residual, False)
        assert case.extra_error(found) <= calmodel.EXTRA_ERROR_LIMIT, case.name


def test_tracking_case_needs_tables():
    with pytest.raises(ValueError):
        calmodel.Case("bare", Trial(tank(260e-6), 40e-3, Detector()), track=1)


def test_tracking_cases_reach_every_cycle_of_the_search():
    cases = [case for case in calmodel.sequence_cases(tank(260e-6), peaked(7)) if case.track]
    search = set(range(calmodel.ZERO_CYCLES, calmodel.SEARCH_CYCLES))
    assert search <= {case.mode_cycle for case in cases}
    assert search <= {case.reset_cycle for case in cases}
    assert search <= {case.start_cycle + calmodel.START_LAG for case in cases if case.start_cycle != calmodel.NO_CYCLE}
