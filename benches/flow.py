#!/usr/bin/env python3
"""limqa_cal through the stock OpenROAD flow on sky130hd, with slack at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
VARIANT = "base"
THREADS = 2

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def run(command, env, log_file, cwd):
    log(" ".join(str(part) for part in command))
    with open(log_file, "a") as out:
        out.write(f"\n$ {' '.join(str(part) for part in command)}\n")
        out.flush()
        status = subprocess.run(command, env=env, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log_file}")


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def route_violations(reports):
    # detailed routing's own DRC report is empty when clean
    route = need(reports / "5_route_drc.rpt").read_text()
    routed = len(re.findall(r"^\s*violation type:", route, re.MULTILINE))

    count = need(reports / "6_drc_count.rpt").read_text().strip()
    if not count.isdigit():
        raise FlowError(f"unreadable KLayout DRC count '{count}'")
    log(f"detailed-route violations {routed}, KLayout DRC violations {count}")
    return routed + int(count)


def corner_slack(corner, results, env, log_dir):
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    timing_env = dict(env,
                      LIMQA_LIB=str(need(lib_dir / LIBERTY[corner])),
                      LIMQA_ODB=str(need(results / "6_final.odb")),
                      LIMQA_SPEF=str(need(results / "6_final.spef")),
                      LIMQA_SDC=str(FLOW / "constraint.sdc"))
    report = log_dir / f"timing_{corner}.log"
    report.unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
        timing_env, report, WORK)

    text = report.read_text()
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no {side} slack at {corner} in {report}")
        slack[side] = float(found[0])
    return slack


def main():
    if not (Path(os.environ.get("FLOW_HOME", "")) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # A fresh work folder, so no result of an earlier run can be read
    shutil.rmtree(WORK, ignore_errors=True)
    home = WORK / "home"
    home.mkdir(parents=True)
    log_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    log_dir.mkdir(parents=True, exist_ok=True)
    flow_log = log_dir / "flow.log"
    flow_log.unlink(missing_ok=True)

    env = dict(os.environ, HOME=str(home), NUM_CORES=str(THREADS))
    flow_home = Path(env["FLOW_HOME"])

    # The stock DRC deck runs four threads, so a one-thread copy is used.
    deck = WORK / "sky130hd_one_thread.lydrc"
    stock = (flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc").read_text()
    one_thread, changed = re.subn(r"^threads\(\d+\)", "threads(1)", stock, flags=re.MULTILINE)
    if changed != 1:
        raise FlowError("the stock DRC deck no longer sets its threads in one place")
    deck.write_text(one_thread)

    make = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}",
            f"NUM_CORES={THREADS}", f"KLAYOUT_DRC_FILE={deck}"]
    run(make + ["finish"], env, flow_log, WORK)
    run(make + ["drc"], env, flow_log, WORK)

    results = WORK / "results" / "sky130hd" / "limqa_cal" / VARIANT
    reports = WORK / "reports" / "sky130hd" / "limqa_cal" / VARIANT
    violations = route_violations(reports)
    slack = {corner: corner_slack(corner, results, env, log_dir) for corner in LIBERTY}

    print(f"route_violations = {violations}")
    for corner in LIBERTY:
        print(f"{corner}_setup_slack_ns = {slack[corner]['max']:.3f}")
        print(f"{corner}_hold_slack_ns = {slack[corner]['min']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
