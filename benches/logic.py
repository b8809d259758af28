#!/usr/bin/env python3
"""Logic bench: limqa_cal in Icarus against the tank and detector model at every corner, supply and temperature."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limqa import calmodel
from limqa.measure import MeasureError
from limqa.spice import SimError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "limqa_cal.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_limqa_cal_model.sv"

CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
SEED = 7
VVP_SECONDS = 300

RESULT = re.compile(r"^RESULT (\d+) done (\d+) code (\d+) error (\d+) narrow (\d+) wide (\d+) cap (\d+) "
                    r"first((?: \d+){5}) trials((?: \d+){5}) first_pairs((?: \d+){12}) pairs((?: \d+){12})$")
CHECK = re.compile(r"^CHECK (\d+) (-?\d+) (.+)$")
NOT_SEEN = calmodel.NOT_SEEN


class BenchError(RuntimeError):
    """Icarus failed, or its log cannot be read."""


def log(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def write_tables(cases, rundir):
    """Controls per case, det traces per tank and rect per bank code, as hex words for $readmemh."""
    tanks, index = [], {}
    rects, rect_index = [], {}

    def tank_number(trial):
        key = id(trial)
        if key not in index:
            index[key] = len(tanks)
            tanks.append(trial.traces())
        return index[key]

    def rect_number(tables):
        if tables is None:
            return 0
        key = id(tables)
        if key not in rect_index:
            rect_index[key] = len(rects)
            rects.append(tables)
        return rect_index[key]

    controls = []
    for case in cases:
        final = tank_number(case.trial)
        first = tank_number(case.first) if case.first is not None else final
        controls += [first, final, case.trial.force, case.mode, case.mode_cycle,
                     case.start_cycle, case.start_width, case.seed, case.reset_cycle,
                     case.track, case.first_track, case.cap_in, case.cap_in_later, case.cap_in_cycle,
                     case.track_cycle, case.residual, rect_number(case.tables)]
    # two's complement, so a start in cycle -1 reads back as -1
    (rundir / "controls.hex").write_text("".join(f"{word & 0xFFFFFFFF:08x}\n" for word in controls))

    lines = []
    for traces in tanks:
        for trace in traces:
            lines.append(f"{sum(bit << cycle for cycle, bit in enumerate(trace)):04x}\n")
    (rundir / "traces.hex").write_text("".join(lines))

    # a bench with no tracking case still hands the testbench one table
    if not rects:
        rects.append(calmodel.CapTables((0,) * calmodel.CAP_CODES, (0,) * calmodel.CAP_CODES))
    words = [value for tables in rects for value in tables.wide + tables.fine]
    if max(words) >= 2 ** 31:
        raise BenchError("rect beyond the testbench's 31 bits")
    (rundir / "rect.hex").write_text("".join(f"{word:08x}\n" for word in words))
    return len(tanks), len(rects)


def simulate(cases, rundir, rtl=RTL):
    tanks, tables = write_tables(cases, rundir)
    binary = rundir / "tb_limqa_cal_model"
    compile_log = rundir / "iverilog.log"
    with open(compile_log, "w") as out:
        status = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(TESTBENCH)],
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"iverilog failed ({status}), see {compile_log}")
    try:
        run = subprocess.run(["vvp", "-n", str(binary), f"+controls={rundir / 'controls.hex'}",
                              f"+traces={rundir / 'traces.hex'}", f"+rect={rundir / 'rect.hex'}",
                              f"+cases={len(cases)}", f"+tanks={tanks}", f"+tables={tables}"],
                             capture_output=True, text=True, timeout=VVP_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {VVP_SECONDS} s") from None
    (rundir / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed ({run.returncode}), see {rundir / 'vvp.log'}")
    return run.stdout


def parse(text, count):
    """Per case its result and its cycle complaints, and the unknown-output count."""
    results, checks, unknowns, end = {}, {}, None, None
    for line in text.splitlines():
        if match := RESULT.match(line):
            number = int(match[1])
            values = [int(value) for value in match.groups()[1:7]]
            results[number] = dict(zip(("done", "code", "error", "narrow", "wide", "cap"), values),
                                   first=[int(v) for v in match[8].split()],
                                   trials=[int(v) for v in match[9].split()],
                                   first_pairs=pairs(match[10]), pairs=pairs(match[11]))
        elif match := CHECK.match(line):
            checks.setdefault(int(match[1]), []).append(f"cycle {match[2]}: {match[3]}")
        elif line.startswith("UNKNOWN "):
            unknowns = int(line.split()[1])
        elif line.startswith("END "):
            end = int(line.split()[1])
        elif line.startswith("ERROR"):
            raise BenchError(f"testbench: {line}")
    if end != count or unknowns is None or sorted(results) != list(range(count)):
        raise BenchError(f"testbench log incomplete: {len(results)} of {count} results, end {end}")
    return results, checks, unknowns


def pairs(text):
    codes = [int(value) for value in text.split()]
    return [tuple(codes[k:k + 2]) for k in range(0, len(codes), 2)]


def padded(items, count, blank):
    return list(items) + [blank] * (count - len(items))


def judge(case, observed, complaints):
    """Misses of one case against the model's answers."""
    want = case.expected()
    misses = list(complaints)
    if observed["done"] != 1:
        misses.append("done low at the end of the calibration")
    if observed["code"] != want["code"]:
        misses.append(f"code {observed['code']}, expected {want['code']} (detector onset {want['onset']})")
    if observed["error"] != int(want["error"]):
        misses.append(f"error {observed['error']}, expected {int(want['error'])}")
    if observed["narrow"] != want["code"]:
        misses.append(f"tail {observed['narrow']} in NARROW after done, expected {want['code']}")
    if observed["wide"] != 0:
        misses.append(f"tail {observed['wide']} in WIDE after done")
    trials = padded(want["trials"], calmodel.TRIALS, NOT_SEEN)
    if observed["trials"] != trials:
        misses.append(f"trial codes {observed['trials']}, expected {want['trials']}")
    first = padded(want["first"], calmodel.TRIALS, NOT_SEEN)
    if case.first is not None and observed["first"] != first:
        misses.append(f"trial codes before the start pulse {observed['first']}, expected {want['first']}")
    if observed["cap"] != want["cap"]:
        misses.append(f"cap {observed['cap']} after done, expected {want['cap']}")
    blank = (NOT_SEEN, NOT_SEEN)
    if observed["pairs"] != padded(want["pairs"], calmodel.CAP_TRIALS, blank):
        misses.append(f"capacitor trials {observed['pairs']}, expected {want['pairs']}")
    if case.first is not None and observed["first_pairs"] != padded(want["first_pairs"], calmodel.CAP_TRIALS, blank):
        misses.append(f"capacitor trials before the start pulse {observed['first_pairs']}, "
                      f"expected {want['first_pairs']}")

    # A search that cannot reach onset - 2 means the slices are not monotonic, not a logic fault.
    _, result = case.trial.search()
    if not want["error"] and result - 1 != want["code"]:
        misses.append(f"the search on the model ends at {result}, not at onset - 1")

    # the searched code against the best one on the model grid
    if case.errors is not None:
        if want["ring"]:
            misses.append("the ring check stops a calibration on the model grid")
        elif case.extra_error(observed["cap"]) > calmodel.EXTRA_ERROR_LIMIT:
            misses.append(f"searched code {observed['cap']} is {case.extra_error(observed['cap']):.3f} points "
                          f"further from 915 MHz than code {case.best_cap}")
    if case.nominal:
        pole = case.trial.tank.pole_onset()
        if pole != case.point_onset:
            misses.append(f"tank pole onset {pole} differs from the model's {case.point_onset}")
    return misses


def run(points, rundir, seed=SEED, rtl=RTL):
    """Build the cases on the model points and simulate them.

    Returns failures, unknown outputs, early holds, and the worst extra centre error of a
    searched bank code on the grid.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    cases = calmodel.build_cases(points, seed)
    log(f"{len(cases)} cases on {len(points)} model points, seed {seed}")
    text = simulate(cases, rundir, rtl)
    results, checks, unknowns = parse(text, len(cases))

    failures, failed_cases = 0, 0
    below, above = [], []
    extra = []
    for number, case in enumerate(cases):
        misses = judge(case, results[number], checks.get(number, []))
        failures += len(misses)
        failed_cases += bool(misses)
        for miss in misses:
            print(f"miss {case.name}: {miss}")
        searched = results[number]["cap"]
        if case.point is not None and case.errors is not None:
            extra.append((case.extra_error(searched), case.name, searched, case.best_cap))
        if case.trial.force == 0 and not case.track:
            pole, onset = case.trial.tank.pole_onset(), case.trial.onset()
            if onset != pole:
                late = onset is None or (pole is not None and onset > pole)
                (above if late else below).append(f"{case.name} ({onset} against {pole})")

    print(f"{len(cases)} cases run, {failed_cases} with misses")
    print(f"detector onset below the pole onset, a stable code still ringing above threshold "
          f"at the decision time: {len(below)} cases, judged on the detector onset")
    for name in below:
        print(f"  {name}")
    if above:
        print(f"detector onset above the pole onset, a growing code below threshold: {len(above)} cases")
        for name in above:
            print(f"  {name}")
    if not extra:
        raise BenchError("no tracking case on the model grid")
    extra.sort(reverse=True)
    print(f"searched bank codes on the grid, worst first (residual {calmodel.COMPARE_RESIDUAL * 1e3:g} mV at rect):")
    for error, name, searched, best in extra[:5]:
        print(f"  {name}: code {searched} against best {best}, {error:+.3f} points")
    return failures, unknowns, early_holds(cases), max(extra)[0]


def early_holds(cases):
    """Grid and mismatch cases whose held code sits below the pole onset less two, with Q at that code."""
    early = []
    for case in cases:
        # the tracking copies share their trial with a case of track low
        if case.point is not None and not case.track and case.trial.early_hold():
            code, _ = case.trial.held()
            early.append((case.trial.tank.q(code), case.name, code, case.trial.tank.pole_onset()))
    return sorted(early)


def model_points(rundir):
    from limqa.model import Model

    points = {}
    for corner in CORNERS:
        log(f"fitting the model at {corner}")
        model = Model.fit(corner, rundir / f"model_{corner}", view="drawn",
                          supplies=SUPPLIES, temperatures=TEMPERATURES)
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                points[(corner, vdd, temp)] = model.at(vdd, temp)
    return points


def main():
    rundir = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        points = model_points(rundir)
        failures, unknowns, early, extra_error = run(points, rundir)
    except (BenchError, SimError, MeasureError, ValueError) as failure:
        log(str(failure))
        return 1
    print(f"early holds, held code below the pole onset less two: {len(early)} grid and mismatch cases")
    for q, name, code, pole in early:
        print(f"  {name}: held {code}, pole onset {pole}, Q {q:.1f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"early_holds = {len(early)}")
    print(f"track_extra_error_pct = {extra_error:.3f}")
    # with no early hold there is no Q to give, so the figure is left out
    if early:
        print(f"early_hold_min_q = {early[0][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
