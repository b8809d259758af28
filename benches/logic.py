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

RESULT = re.compile(r"^RESULT (\d+) done (\d+) code (\d+) error (\d+) narrow (\d+) wide (\d+) "
                    r"first((?: \d+){5}) trials((?: \d+){5})$")
CHECK = re.compile(r"^CHECK (\d+) (-?\d+) (.+)$")
NOT_SEEN = 99


class BenchError(RuntimeError):
    """Icarus failed, or its log cannot be read."""


def log(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def write_tables(cases, rundir):
    """Controls per case and det traces per tank, as hex words for $readmemh."""
    tanks, index = [], {}

    def tank_number(trial):
        key = id(trial)
        if key not in index:
            index[key] = len(tanks)
            tanks.append(trial.traces())
        return index[key]

    controls = []
    for case in cases:
        final = tank_number(case.trial)
        first = tank_number(case.first) if case.first is not None else final
        controls += [first, final, case.trial.force, case.mode, case.mode_cycle,
                     case.start_cycle, case.start_width, case.seed, case.reset_cycle]
    # two's complement, so a start in cycle -1 reads back as -1
    (rundir / "controls.hex").write_text("".join(f"{word & 0xFFFFFFFF:08x}\n" for word in controls))

    lines = []
    for traces in tanks:
        for trace in traces:
            lines.append(f"{sum(bit << cycle for cycle, bit in enumerate(trace)):04x}\n")
    (rundir / "traces.hex").write_text("".join(lines))
    return len(tanks)


def simulate(cases, rundir, rtl=RTL):
    tanks = write_tables(cases, rundir)
    binary = rundir / "tb_limqa_cal_model"
    compile_log = rundir / "iverilog.log"
    with open(compile_log, "w") as out:
        status = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl), str(TESTBENCH)],
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"iverilog failed ({status}), see {compile_log}")
    try:
        run = subprocess.run(["vvp", "-n", str(binary), f"+controls={rundir / 'controls.hex'}",
                              f"+traces={rundir / 'traces.hex'}", f"+cases={len(cases)}", f"+tanks={tanks}"],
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
            values = [int(value) for value in match.groups()[1:6]]
            results[number] = dict(zip(("done", "code", "error", "narrow", "wide"), values),
                                   first=[int(v) for v in match[7].split()],
                                   trials=[int(v) for v in match[8].split()])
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
    if observed["trials"] != want["trials"]:
        misses.append(f"trial codes {observed['trials']}, expected {want['trials']}")
    first = want["first"] + [NOT_SEEN] * (calmodel.TRIALS - len(want["first"]))
    if case.first is not None and observed["first"] != first:
        misses.append(f"trial codes before the start pulse {observed['first']}, expected {want['first']}")

    # A search that cannot reach onset - 2 means the slices are not monotonic, not a logic fault.
    _, result = case.trial.search()
    if not want["error"] and result - 1 != want["code"]:
        misses.append(f"the search on the model ends at {result}, not at onset - 1")
    if case.nominal:
        pole = case.trial.tank.pole_onset()
        if pole != case.point_onset:
            misses.append(f"tank pole onset {pole} differs from the model's {case.point_onset}")
    return misses


def run(points, rundir, seed=SEED, rtl=RTL):
    """Build the cases on the model points, simulate them, and return failures, unknown outputs and early holds."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    cases = calmodel.build_cases(points, seed)
    log(f"{len(cases)} cases on {len(points)} model points, seed {seed}")
    text = simulate(cases, rundir, rtl)
    results, checks, unknowns = parse(text, len(cases))

    failures, failed_cases = 0, 0
    below, above = [], []
    for number, case in enumerate(cases):
        misses = judge(case, results[number], checks.get(number, []))
        failures += len(misses)
        failed_cases += bool(misses)
        for miss in misses:
            print(f"miss {case.name}: {miss}")
        if case.trial.force == 0:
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
    return failures, unknowns, early_holds(cases)


def early_holds(cases):
    """Grid and mismatch cases whose held code sits below the pole onset less two, with Q at that code."""
    early = []
    for case in cases:
        if case.point is not None and case.trial.early_hold():
            code, _ = case.trial.held()
            early.append((case.trial.tank.q(code), case.name, code, case.trial.tank.pole_onset()))
    return sorted(early)


def model_points(rundir):
    from limqa.model import Model

    points = {}
    for corner in CORNERS:
        log(f"fitting the model at {corner}")
        model = Model.fit(corner, rundir / f"model_{corner}", view="schematic",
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
        failures, unknowns, early = run(points, rundir)
    except (BenchError, SimError, MeasureError, ValueError) as failure:
        log(str(failure))
        return 1
    print(f"early holds, held code below the pole onset less two: {len(early)} grid and mismatch cases")
    for q, name, code, pole in early:
        print(f"  {name}: held {code}, pole onset {pole}, Q {q:.1f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"early_holds = {len(early)}")
    # with no early hold there is no Q to give, so the figure is left out
    if early:
        print(f"early_hold_min_q = {early[0][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
