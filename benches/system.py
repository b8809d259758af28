#!/usr/bin/env python3
"""Whole-circuit bench: supply ramp, reset, calibration in d_cosim with the bank code searched, a 915 MHz tone in NARROW, then WIDE."""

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
CAL_DONE = RESET + (bench.CAL_CYCLES_TRACK + 3) * bench.CLOCK_NS
TONE = CAL_DONE + 100
# the envelope settles with 2Q/w0, 33 ns at Q of 96, so 250 ns leaves under 0.01 dB
GAIN_WINDOW = (TONE + 250, TONE + 350)
NARROW_WINDOW = (TONE + 150, TONE + 350)
WIDE = TONE + 350
WIDE_WINDOW = (WIDE + 100, WIDE + 200)
END = WIDE_WINDOW[1] + 10

# -70 dBm available from the 100 ohm source (open-circuit peak) keeps the tank linear at Q of 150
TONE_V = math.sqrt(8 * 100 * 1e-10)

# capacitor trials by the envelope node that drives their source, and how many of each
CAPACITOR_TRIALS = (("coarse_env", 3), ("fine_env", 2))

TANK_BLOCKS = ("xcore.xnegm.", "xcore.xbank.", "xcore.xgain.", "xcore.xbuffer.")


def stressed_devices(setup):
    """Transistors of the blocks on the tank nets: the slices, the bank, the gain stage and the buffer.

    They are picked by block, because the tank route's resistors and an extraction's
    own resistors leave no device terminal on the core's tank pins.
    """
    return [device for device in bench.core_devices(setup) if device[0].startswith(TANK_BLOCKS)]


def volt(node):
    return "0" if node == "0" else f"v({node})"


def trial_amplitudes(env, count):
    """Tank amplitude and bank code at the end of both halves of the first count trials at a level.

    Each half is three cycles, and the amplitude is read over its last 50 ns.
    """
    lines = []
    for trial in range(1, count + 1):
        name = f"{env}{trial}"
        lines.append(f"meas tran {name}_start when v({env})=0.5 rise={trial}")
        for half, end in (("a", 300), ("b", 600)):
            lines.append(f"let {name}{half}_to = {name}_start + {end}e-9")
            lines.append(f"let {name}{half}_from = {name}_start + {end - 50}e-9")
            lines.append(f"meas tran {name}{half}_pp pp vtank from=$&{name}{half}_from to=$&{name}{half}_to")
            for bit in range(4):
                lines.append(f"meas tran {name}{half}_cap{bit} find v(cap{bit}) at=$&{name}{half}_from")
    return lines


def body(setup, pairs):
    ramp = f"pwl(0 0 {RAMP}n {{vdd}})"
    mode = f"pwl(0 {{vdd}} {WIDE}n {{vdd}} {WIDE + 1}n 0)"
    nodes = sorted({n for _, a, b in pairs for n in (a, b) if n != "0"} |
                   {"in_p", "in_n", "out_p", "out_n", "tank_p", "tank_n", "done", "error",
                    "code4", "code3", "code2", "code1", "code0", "cap3", "cap2", "cap1", "cap0",
                    "coarse_env", "fine_env", "burst_env", "det", "az", "cmp"} |
                   {f"xcore.xbank.{node}{bit}" for node in ("gate", "node_a") for bit in range(4)})
    measures = ["let vtank = v(tank_p)-v(tank_n)"]
    for env, count in CAPACITOR_TRIALS:
        measures += trial_amplitudes(env, count)
    for bit in range(4):
        measures.append(f"let switch{bit} = v(xcore.xbank.gate{bit})-v(xcore.xbank.node_a{bit})")
        measures.append(f"meas tran switch_vgs_bit{bit} find switch{bit} at={RAMP + 1000}n")
    for k, (_, a, b) in enumerate(pairs):
        measures.append(f"let pair{k} = abs({volt(a)}-{volt(b)})")
        measures.append(f"meas tran stress{k} max pair{k} from={RESET}n to={CAL_DONE}n")
    window = lambda w: f"from={w[0]}n to={w[1]}n"
    return (bench.CORE + bench.BOARD +
            f"vsup vdd 0 {ramp}\n" +
            bench.harness_lines(mode, RESET, track=True, cap_in=bench.START_CAP) +
            bench.source_lines(TONE, TONE_V) +
            ".option method=trap\n" + bench.SOLVER +
            ".control\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"save {' '.join(f'v({n})' for n in nodes)} i(vsup)\n"
            f"tran {bench.MAX_STEP} {END}n 0 {bench.MAX_STEP}\n" +
            bench.pin_finds(CAL_DONE + 50) +
            # named apart from the pins, because a vector cap0 would shadow v(cap0) in later measures
            "".join(f"meas tran searched{bit} find v(cap{bit}) at={CAL_DONE + 50}n\n" for bit in range(4)) +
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

    pairs = netlist.stress_pairs(stressed_devices(setup))
    figures = setup.run("system", "LIMQA whole circuit", body(setup, pairs))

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

    searched = bench.read_bits(figures, "searched", 4, setup.vdd)
    print(f"cap_code = {searched}")
    trials = read_trials(figures, setup.vdd)
    for name, (code_a, amplitude_a, code_b, amplitude_b) in trials.items():
        print(f"system: {name} code {code_a} {amplitude_a:.2f} mV, code {code_b} {amplitude_b:.2f} mV",
              file=sys.stderr)
    code_a, amplitude_a, code_b, amplitude_b = trials["fine_env2"]
    if searched not in (code_a, code_b):
        raise SimError(f"searched code {searched} is neither code of the last fine trial ({code_a}, {code_b})")
    print(f"track_tank_mv = {amplitude_a if searched == code_a else amplitude_b:.3f}")
    coarse = [trials[f"coarse_env{k}"] for k in (1, 2, 3)]
    print(f"track_coarse_tank_mv = {max(max(a, b) for _, a, _, b in coarse):.3f}")

    # best code from NARROW AC at the held tail code, as the narrow bench chooses it
    held = bench.read_code(figures, setup.vdd)
    centres = {cap: r.f0 for cap, r in bench.cap_sweep(setup, "best_cap", held).items()}
    bench.require_draw_check(setup)
    best = measure.best_cap_code(centres)
    searched_error = measure.fc_error_pct(centres[searched])
    best_error = measure.fc_error_pct(centres[best])
    print(f"best_cap_code = {best}")
    print(f"best_fc_error_pct = {best_error:.4f}")
    print(f"track_fc_error_pct = {searched_error:.4f}")
    print(f"track_extra_error_pct = {searched_error - best_error:.4f}")
    return 0


def read_trials(figures, vdd):
    """Bank codes and tank amplitudes in mV of both halves of each capacitor trial."""
    trials = {}
    for name in [f"{env}{trial}" for env, count in CAPACITOR_TRIALS for trial in range(1, count + 1)]:
        row = []
        for half in ("a", "b"):
            amplitude = figures.get(f"{name}{half}_pp")
            if amplitude is None:
                raise SimError(f"no tank amplitude in {name} {half}")
            row += [bench.read_bits(figures, f"{name}{half}_cap", 4, vdd), amplitude / 2 * 1e3]
        trials[name] = tuple(row)
    return trials


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, netlist.NetlistError) as failure:
        print(f"system: {failure}", file=sys.stderr)
        sys.exit(1)
