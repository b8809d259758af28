#!/usr/bin/env python3
"""Whole-circuit bench: supply ramp, reset, calibration in d_cosim, a 915 MHz tone in NARROW, then WIDE."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from limqa import bench, measure, netlist
from limqa.spice import ROOT, Setup, SimError

# timeline in ns
RAMP = 500
# The detector's loop carries 90% of its current before the ramp ends (startup bench),
# so the logic leaves reset 0.5 us after the ramp.
RESET = 1000
CAL_DONE = RESET + (bench.CAL_CYCLES + 3) * bench.CLOCK_NS
TONE = CAL_DONE + 100
# the envelope settles with 2Q/w0, 52 ns at Q of 150, so 300 ns leaves 0.03 dB
GAIN_WINDOW = (TONE + 300, TONE + 450)
NARROW_WINDOW = (TONE + 150, TONE + 450)
WIDE = TONE + 500
WIDE_WINDOW = (WIDE + 150, WIDE + 300)
END = WIDE_WINDOW[1] + 10

# -70 dBm available from the 100 ohm source (open-circuit peak) keeps the tank linear at Q of 150
TONE_V = math.sqrt(8 * 100 * 1e-10)

TANK_BLOCKS = ("xcore.xnegm.", "xcore.xbank.", "xcore.xgain.", "xcore.xbuffer.")


def stressed_devices(setup):
    """Transistors of the blocks on the tank nets: the slices, the bank, the gain stage and the buffer.

    They are picked by block, because the tank route's resistors and an extraction's
    own resistors leave no device terminal on the core's tank pins.
    """
    return [device for device in bench.core_devices(setup) if device[0].startswith(TANK_BLOCKS)]


def volt(node):
    return "0" if node == "0" else f"v({node})"


def body(setup, cap, pairs):
    ramp = f"pwl(0 0 {RAMP}n {{vdd}})"
    levels = {pin: level for pin, level in bench.code_levels(0, cap).items() if pin.startswith("cap")}
    pins = "".join(f"v{pin} {pin}_drive 0 pwl(0 0 {RAMP}n {level * setup.vdd})\nr{pin} {pin}_drive {pin} 1k\n"
                   for pin, level in levels.items())
    mode = f"pwl(0 {{vdd}} {WIDE}n {{vdd}} {WIDE + 1}n 0)"
    nodes = sorted({n for _, a, b in pairs for n in (a, b) if n != "0"} |
                   {"in_p", "in_n", "out_p", "out_n", "done", "error", "code4", "code3", "code2", "code1", "code0"} |
                   {f"xcore.xbank.{node}{bit}" for node in ("gate", "node_a") for bit in range(4)})
    measures = []
    for bit in range(4):
        measures.append(f"let switch{bit} = v(xcore.xbank.gate{bit})-v(xcore.xbank.node_a{bit})")
        measures.append(f"meas tran switch_vgs_bit{bit} find switch{bit} at={RAMP + 1000}n")
    for k, (_, a, b) in enumerate(pairs):
        measures.append(f"let pair{k} = abs({volt(a)}-{volt(b)})")
        measures.append(f"meas tran stress{k} max pair{k} from={RESET}n to={CAL_DONE}n")
    window = lambda w: f"from={w[0]}n to={w[1]}n"
    return (bench.CORE + bench.BOARD +
            f"vsup vdd 0 {ramp}\n" +
            bench.harness_lines(mode, RESET) +
            bench.source_lines(TONE, TONE_V) + pins +
            ".option method=trap\n" + bench.SOLVER +
            ".control\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"save {' '.join(f'v({n})' for n in nodes)} i(vsup)\n"
            f"tran {bench.MAX_STEP} {END}n 0 {bench.MAX_STEP}\n" +
            bench.pin_finds(CAL_DONE + 50) +
            f"meas tran idd_narrow avg i(vsup) {window(NARROW_WINDOW)}\n"
            f"meas tran idd_wide avg i(vsup) {window(WIDE_WINDOW)}\n" +
            "\n".join(measures) + "\n"
            "let vin = v(in_p)-v(in_n)\n"
            "let vout = v(out_p)-v(out_n)\n"
            f"meas tran vin_pp pp vin {window(GAIN_WINDOW)}\n"
            f"meas tran vout_pp pp vout {window(GAIN_WINDOW)}\n" +
            bench.probe_lines(setup) +
            "rusage all\n"
            ".endc\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    setup = Setup(args.corner, ROOT / "build" / "sim" / args.corner / "system")
    print(f"system bench at {setup.corner}, {setup.vdd} V, {setup.temp} C ({setup.view})")

    cap, _ = bench.choose_cap(setup, "start")
    print(f"cap_code = {cap}")

    pairs = netlist.stress_pairs(stressed_devices(setup))
    figures = setup.run("system", "LIMQA whole circuit", body(setup, cap, pairs))
    bench.require_draw_check(setup)

    print(f"done = {bench.logic_level(figures, 'done', setup.vdd)}")
    print(f"error = {bench.logic_level(figures, 'error', setup.vdd)}")
    print(f"code = {bench.read_code(figures, setup.vdd)}")
    for name in ("idd_narrow", "idd_wide"):
        if name not in figures:
            raise SimError(f"no {name}")
        print(f"{name}_ma = {-figures[name] * 1e3:.4f}")

    for bit in range(4):
        name = f"switch_vgs_bit{bit}"
        if name not in figures:
            raise SimError(f"no {name}")
        print(f"{name} = {figures[name]:.4f}")

    stress = [(figures.get(f"stress{k}"), label) for k, (label, _, _) in enumerate(pairs)]
    if any(value is None for value, _ in stress):
        raise SimError("a stress measure is missing")
    worst, label = max(stress)
    print(f"stress_v = {worst:.4f}")
    print(f"system: largest stress at {label}", file=sys.stderr)

    if not figures.get("vin_pp", 0) > 0 or "vout_pp" not in figures:
        raise SimError("no tone at the core pins")
    print(f"gain_db = {20 * math.log10(figures['vout_pp'] / figures['vin_pp']):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, netlist.NetlistError) as failure:
        print(f"system: {failure}", file=sys.stderr)
        sys.exit(1)
