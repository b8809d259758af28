"""make model: fit the model at one corner and print it."""

import argparse
import sys

import numpy as np

from limqa import calmodel, kit, measure
from limqa.model import SUPPLIES, TEMPERATURES, Model, network
from limqa.model.tank import CAP_CODES, TAIL_CODES
from limqa.spice import ROOT, SimError


def show_blocks(point, cap):
    w = 2 * np.pi * 915e6
    gm = abs(point.interpolate("gm", 915e6))
    buffer = abs(network.open_voltage_gain(network.buffer(point, 915e6) ** network.load(point, 915e6))[0])
    steps = -np.diff([point.data.y_negm[code].real for code in range(17)]) * 1e6
    bank = np.diff(point.data.y_bank.imag / w) / 1.12e-12 * 100
    print(f"gain stage gm {gm * 1e3:.3f} mS differential, output {point.interpolate('y_out_gain', 915e6).real * 1e6:.1f} uS")
    print(f"buffer gain {buffer:.3f} into the mixer input")
    print(f"slices' step {steps.min():.2f} to {steps.max():.2f} uS over codes 0 to 16")
    print(f"bank step {bank.min():.2f} to {bank.max():.2f} % of 1.12 pF")
    detector = point.detector()
    print(f"detector input {detector.real * 1e6:.2f} uS, {detector.imag / w * 1e15:.2f} fF")
    print(f"rest of the tank (wiring) {point.g_rest * 1e6:.2f} uS, {point.c_rest * 1e15:.2f} fF, "
          f"fit within {point.rest_error * 1e6:.2f} uS")
    print(f"g0 at capacitor code {cap}: {point.g0(cap) * 1e6:.1f} uS")


def show_codes(point, cap):
    print(f"\n{'tail':>4} {'f0 MHz':>9} {'Q':>9} {'gnet uS':>9}   at capacitor code {cap}")
    for tail in TAIL_CODES:
        r = point.resonance(tail, cap)
        print(f"{tail:4d} {r.f0 / 1e6:9.2f} {r.q:9.1f} {point.gnet(tail, cap) * 1e6:9.1f}")


def show_grid(model, cap):
    print(f"\n{'vdd':>5} {'temp':>5} {'onset':>5} {'held':>4} {'Q held':>7}   at capacitor code {cap}")
    for vdd in model.supplies:
        for temp in model.temperatures:
            point = model.at(vdd, temp)
            onset = point.onset(cap)
            held = None if onset is None else calmodel.calibrate(point, cap)[0]
            q = "" if held is None else f"{point.q(held, cap):7.1f}"
            print(f"{vdd:5.2f} {temp:5.0f} {str(onset):>5} {str(held):>4} {q}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(kit.CORNERS))
    args = parser.parse_args()
    rundir = ROOT / "build" / "model" / args.corner
    model = Model.fit(args.corner, rundir, supplies=SUPPLIES, temperatures=TEMPERATURES)
    point = model.at()
    print(f"LIMQA model at {args.corner}, {point.vdd:g} V, {point.temp:g} C, "
          f"fitted from block simulations ({model.setup.view})")

    cal = point.calibrate()
    cap, onset, held = cal["cap"], cal["onset"], cal["held"]
    show_blocks(point, cap)
    show_codes(point, cap)
    print(f"\n{'cap':>4} {'f0 MHz':>9}   at tail code {held}")
    for code in CAP_CODES:
        print(f"{code:4d} {point.f0(held, code) / 1e6:9.2f}")

    f_peak, gain = point.peak_gain_db(held, cap)
    print(f"\ncalibration: capacitor code {cap}, onset {onset}, held {held}")
    print(f"NARROW at the held code: gain {gain:.2f} dB at {f_peak / 1e6:.2f} MHz, Q {point.q(held, cap):.1f}, "
          f"noise figure {float(point.noise_figure_db(held, cap, f_peak)):.2f} dB")
    print(f"WIDE: Q {point.q(0, cap):.1f}, noise figure "
          f"{float(point.noise_figure_db(0, cap, point.f0(0, cap))):.2f} dB at the tank centre")
    print(f"input 1 dB compression {point.p1db_dbm(held, cap):.1f} dBm, "
          f"ring limit at the onset {point.ring_limit(onset, cap) * 1e3:.0f} mV differential")
    show_grid(model, cap)

    touchstone = rundir / f"limqa_core_t{held:02d}_c{cap:02d}.s2p"
    network.write_touchstone(point, held, cap, touchstone)
    print(f"\nTouchstone of the core at the held code: {touchstone}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, ValueError) as failure:
        sys.exit(f"model: {failure}")
