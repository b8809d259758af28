#!/usr/bin/env python3
"""Model bench: fit the model at the corner, calibrate on it, and hold it against the transistors at its code."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from limqa import bench, measure
from limqa.model import Model
from limqa.model.blocks import F_POINT
from limqa.spice import ROOT, Setup, SimError


def step(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    args = parser.parse_args()
    setup = Setup(args.corner, ROOT / "build" / "model" / args.corner / "bench")
    print(f"model bench at {setup.corner}, {setup.vdd} V, {setup.temp} C ({setup.view})")

    step("block simulations and the fit")
    point = Model.fit(setup=setup).at()
    buffer_in = point.interpolate("y_in_buffer", F_POINT).real
    print(f"coil as measured at 915 MHz: {point.coil_ohms:.3f} ohm, {point.coil_henries * 1e9:.3f} nH; "
          f"buffer input into the mixer {buffer_in * 1e6:.2f} uS")
    detector = point.detector(F_POINT)
    print(f"detector input at 915 MHz: {detector.real * 1e6:.3f} uS, "
          f"{detector.imag / (2 * np.pi * F_POINT) * 1e15:.2f} fF")
    print(f"detector_conductance_us = {detector.real * 1e6:.3f}")
    print(f"rest of the tank (wiring): {point.g_rest * 1e6:.3f} uS, "
          f"fit within {point.rest_error * 1e6:.3f} uS")
    print(f"rest_conductance_us = {abs(point.g_rest) * 1e6:.3f}")
    print(f"rest_capacitance_ff = {point.c_rest * 1e15:.3f}")

    step("calibration on the model, through the trial model of limqa_cal")
    cal = point.calibrate()
    cap, held = cal["cap"], cal["held"]
    if cal["error"]:
        raise measure.MeasureError(f"the model's calibration ends in error (detector onset {cal['detector_onset']})")
    model_peak, model_gain = point.peak_gain_db(held, cap)
    print(f"cap_code = {cap}")
    print(f"model_onset = {cal['onset']}")
    print(f"model_detector_onset = {cal['detector_onset']}")
    print(f"model_held = {held}")
    print(f"gain_db = {model_gain:.3f}")
    print(f"q = {point.q(held, cap):.2f}")
    print(f"nf_wide_db = {float(point.noise_figure_db(0, cap, point.f0(0, cap))):.3f}")
    print(f"nf_narrow_db = {float(point.noise_figure_db(held, cap, model_peak)):.3f}")

    step("transistor AC over tail codes 0 to 31 at the model's capacitor code, and the pole fit")
    resonances = bench.tail_sweep(setup, "sweep", cap)
    onset = measure.onset_code(resonances)
    if onset is not None:
        print(f"transistor_onset = {onset}")
    print(f"cal_code_error = {measure.cal_code_error(held, onset)}")
    gnet_error = measure.agreement(point.gnet(held, cap), resonances[held].gnet())
    print(f"gnet_error_us = {gnet_error * 1e6:.2f}")

    step(f"transistor AC at the model's held code {held}")
    freq, response = bench.held_response(setup, held, cap, resonances[held].f0)
    _, transistor_gain = measure.peak(freq, np.abs(response))
    print(f"transistor_gain_db = {transistor_gain:.3f}")
    print(f"gain_error_db = {measure.agreement(model_gain, transistor_gain):.3f}")

    step("compression on the model")
    print(f"p1db_dbm = {point.p1db_dbm(held, cap):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
