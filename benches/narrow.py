#!/usr/bin/env python3
"""NARROW bench: code sweeps from the AC poles, one calibration, then AC and a kick at the held code."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from limqa import bench, measure
from limqa.spice import ROOT, Setup, SimError

KICK_NS = 10
# long enough to see a ring that decays within the 1 us limit fall to 1%
RECORD_US = 1.05


def kick_body(setup, tail, cap):
    """Zero input, a 0.5 ns differential current kick into the tank, then ring-down."""
    return (bench.CORE + bench.BOARD +
            "vsup vdd 0 {vdd}\n"
            "vsrc_p src_drive_p 0 0\n"
            "vsrc_n src_drive_n 0 0\n" +
            bench.pin_sources(setup.vdd, bench.code_levels(tail, cap)) +
            f"ikick tank_n tank_p pwl(0 0 {KICK_NS}n 0 {KICK_NS + 0.05}n 50u "
            f"{KICK_NS + 0.5}n 50u {KICK_NS + 0.55}n 0)\n"
            ".option method=trap\n" + bench.SOLVER +
            ".control\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            "save v(tank_p) v(tank_n)\n"
            f"tran {bench.MAX_STEP} {RECORD_US + KICK_NS * 1e-3}u 0 {bench.MAX_STEP}\n"
            "let ring = v(tank_p)-v(tank_n)\n"
            "wrdata kick.dat ring\n"
            ".endc\n")


def decay_after_kick(setup, tail, cap):
    setup.run("kick", "LIMQA narrow: kick at the held code", kick_body(setup, tail, cap))
    table = setup.table("kick.dat")
    time, ring = table["time"], table["ring"]
    after = time > (KICK_NS + 1) * 1e-9
    ring = ring - ring[0]
    return measure.decay_time(time[after], ring[after])


def step(text):
    print(f"narrow: {text}", file=sys.stderr, flush=True)


def report(name, figure, form):
    """Print a figure, or say on stderr why it has none; a missing figure fails its row."""
    try:
        print(f"{name} = {form.format(figure())}")
    except measure.MeasureError as failure:
        print(f"narrow: no {name}: {failure}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", default="auto", help="auto runs the calibration, else a fixed tail code")
    args = parser.parse_args()
    setup = Setup(args.corner, ROOT / "build" / "sim" / args.corner / "narrow")
    print(f"narrow bench at {setup.corner}, {setup.vdd} V, {setup.temp} C ({setup.view})")

    step("capacitor code from NARROW AC at the predicted held code")
    cap, centres = bench.choose_cap(setup, "start")
    for code in (cap - 1, cap, cap + 1):
        if code in centres:
            label = {cap - 1: "below", cap: "chosen", cap + 1: "above"}[code]
            print(f"fc_error_{label}_pct = {measure.fc_error_pct(centres[code]):.4f}")
    print(f"cap_code = {cap}")
    print(f"bank_reach_high_pct = {(centres[0] / measure.F_TARGET - 1) * 100:.4f}")
    print(f"bank_reach_low_pct = {(1 - centres[15] / measure.F_TARGET) * 100:.4f}")

    step("AC over tail codes 0 to 31 and the pole fit")
    resonances = bench.tail_sweep(setup, "sweep", cap)
    onset, _ = bench.held_prediction(resonances)
    print(f"onset_code = {onset}")
    report("gm_step", lambda: measure.gm_step(resonances, onset) * 1e6, "{:.2f}")

    if args.code == "auto":
        step("calibration transient with limqa_cal in d_cosim (several minutes)")
        result = bench.calibrate(setup, "calibration", cap)
        held = result["code"]
        print(f"done = {result['done']}")
        print(f"error = {result['error']}")
        print(f"cal_code = {held}")
        if not result["done"]:
            raise SimError("calibration did not finish")
    else:
        held = int(args.code)
    print(f"code_margin = {onset - held}")

    step(f"AC at the held code {held}")
    freq, response = bench.held_response(setup, held, cap, resonances[held].f0)
    bench.require_draw_check(setup)
    f_peak, gain_db = measure.peak(freq, np.abs(response))
    print(f"gain_db = {gain_db:.3f}")
    print(f"fc_error_pct = {measure.fc_error_pct(f_peak):.4f}")
    report("q", lambda: measure.q_from_3db(freq, np.abs(response)), "{:.2f}")
    if setup.sample:
        # The sample rows read Q alone, so the noise and the kick are left to the nominal runs.
        step(f"mismatch sample {setup.sample}: no noise or kick")
        return 0
    step("noise at the held code")
    print(f"nf_narrow_db = {bench.noise_figure(setup, 'held_noise', held, cap, f_peak):.3f}")
    step("kick and ring-down at the held code")
    report("decay_us", lambda: decay_after_kick(setup, held, cap) * 1e6, "{:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError) as failure:
        print(f"narrow: {failure}", file=sys.stderr)
        sys.exit(1)
