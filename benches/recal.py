#!/usr/bin/env python3
"""Recalibration on the transistors: calibrate from the AC poles at one end of the temperature range, look at the other."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import narrow
from limqa import bench, measure
from limqa.model import Model, drift
from limqa.spice import ROOT, Setup, SimError


def held_figures(setup, held, cap, centre):
    """Q, peak gain and kick decay of a held code, as the narrow bench takes them."""
    freq, response = bench.held_response(setup, held, cap, centre)
    q = measure.q_from_3db(freq, np.abs(response))
    _, gain = measure.peak(freq, np.abs(response))
    try:
        decay = f"{narrow.decay_after_kick(setup, held, cap) * 1e6:.3f}"
    except measure.MeasureError:
        decay = "none"
    return f"{q:8.1f}", f"{gain:7.2f}", decay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    base = Setup(args.corner, ROOT / "build" / "recal" / args.corner)
    low, high = drift.TEMPERATURES[0], drift.TEMPERATURES[-1]
    print(f"Recalibration across the temperature range at {args.corner}, {base.vdd:g} V ({base.view}).")
    print("Transistors: capacitor and held code from the AC poles at the calibration temperature,")
    print("then the AC-pole onset, the -3 dB Q, the peak gain and the decay to 1% after a kick")
    print("of that held code at the other end (none: the ring does not decay).")
    print("Model: the same steps on the model fitted at both temperatures.\n")

    model = Model.fit(setup=base, temperatures=(low, high))
    print(f"{'calibrated at':>13} {'measured at':>11} {'view':>11} {'cap':>4} {'held':>4} "
          f"{'onset there':>11} {'margin':>6} {'Q there':>8} {'gain dB':>7} {'kick decay us':>13}")
    for cal_temp, other in ((high, low), (low, high)):
        cal_setup = base.moved(base.vdd, cal_temp, base.rundir / f"cal_{cal_temp:+.0f}C")
        cap, _ = bench.choose_cap(cal_setup, "start")
        onset, held = bench.held_prediction(bench.tail_sweep(cal_setup, "sweep", cap))
        far = base.moved(base.vdd, other, base.rundir / f"at_{other:+.0f}C_from_{cal_temp:+.0f}C")
        resonances = bench.tail_sweep(far, "sweep", cap)
        onset_far = measure.onset_code(resonances)
        if resonances[held].growing:
            q_far, gain_far, decay_far = "grows", "", "none"
        else:
            q_far, gain_far, decay_far = held_figures(far, held, cap, resonances[held].f0)
        margin = "none" if onset_far is None else onset_far - held
        print(f"{cal_temp:13.0f} {other:11.0f} {'transistors':>11} {cap:4d} {held:4d} "
              f"{str(onset_far):>11} {str(margin):>6} {q_far:>8} {gain_far:>7} {decay_far:>13}")

        result = drift.end_to_end(model)[(cal_temp, other)]
        q_model = "grows" if result["q"] < 0 else f"{result['q']:8.1f}"
        gain_model = "" if result["q"] < 0 else f"{result['gain_db']:7.2f}"
        far_onset = None if result["margin"] is None else result["margin"] + result["held"]
        print(f"{cal_temp:13.0f} {other:11.0f} {'model':>11} {result['cap']:4d} {result['held']:4d} "
              f"{str(far_onset):>11} {str(result['margin']):>6} {q_model:>8} {gain_model:>7}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, ValueError) as failure:
        sys.exit(f"recal: {failure}")
