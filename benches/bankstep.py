#!/usr/bin/env python3
"""Bank step bench: the capacitor code steps under a running 915 MHz source, and the tank and switch nodes settle."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from limqa import bench, measure
from limqa.spice import ROOT, Setup, SimError

PERIOD = 1 / bench.F_RF
SETTLE = 0.015
# timeline in ns
STEP = 400
AFTER = 600
EDGE = 1
# The op settles the first code and the source starts at 0, so the tank has settled by then.
SETTLED = (250, 400)
# the logic's cap drivers, as in the calibration harness
CAP_DRIVE_OHMS = 500
# det is sampled three cycles after the step and lags its input by about one
READ_NS = 200

FINE_V = 0.35e-3
COARSE_V = 1.0e-3
# steps landing on the corner's best code at tail code 2
NEAR_BEST = {"ss": (0, 1), "ff": (13, 14)}


def pairs_for(corner):
    """Code pairs of a corner, each stepped both ways: (label, tail code, source amplitude, codes)."""
    pairs = [("fine", 2, FINE_V, (7, 8)),
             ("coarse", 0, COARSE_V, (6, 9))]
    if corner in NEAR_BEST:
        pairs.append(("best", 2, FINE_V, NEAR_BEST[corner]))
    return pairs


def cap_sources(vdd, before, after):
    """The cap pins through the logic's drive resistance, stepping once with 1 ns edges."""
    lines = []
    for bit in range(4):
        first, second = ((code >> bit) & 1 for code in (before, after))
        lines.append(f"vcap{bit} cap{bit}_drive 0 pwl(0 {first * vdd:g} {STEP}n {first * vdd:g} "
                     f"{STEP + EDGE}n {second * vdd:g})")
        lines.append(f"rcap{bit} cap{bit}_drive cap{bit} {CAP_DRIVE_OHMS}")
    return "\n".join(lines) + "\n"


SWITCH_NODES = [f"xcore.xbank.{node}{bit}" for bit in range(4) for node in ("node_a", "node_b")]


def step_body(setup, name, tail, source_v, before, after):
    levels = {pin: level for pin, level in bench.code_levels(tail, 0, det_en=1).items()
              if not pin.startswith("cap")}
    columns = " ".join(f"v({node})" for node in ["tank_p", "tank_n"] + SWITCH_NODES)
    return (bench.CORE + bench.BOARD +
            "vsup vdd 0 {vdd}\n"
            f"bsrc_p src_drive_p 0 v = {source_v / 2}*sin(2*pi*{bench.F_RF}*time)\n"
            f"bsrc_n src_drive_n 0 v = {-source_v / 2}*sin(2*pi*{bench.F_RF}*time)\n" +
            bench.pin_sources(setup.vdd, levels) +
            cap_sources(setup.vdd, before, after) +
            ".option method=trap\n" + bench.SOLVER +
            ".control\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"save {columns}\n"
            f"tran {bench.MAX_STEP} {STEP + AFTER}n 0 {bench.MAX_STEP}\n"
            f"wrdata {name}.dat {columns}\n" +
            bench.probe_lines(setup) +
            "rusage all\n"
            ".endc\n")


def tank_ac_body(setup, points, freqs):
    """Tank over source at a few frequencies around 915 MHz, per (tail, cap) point."""
    start, stop, count = freqs
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op",
               bench.probe_lines(setup).rstrip()]
    for tail, cap in points:
        control.append(bench.alter_lines(setup.vdd, bench.code_levels(tail, cap, det_en=1)).rstrip())
        control.append(f"ac lin {count} {start} {stop}")
        control.append("let h = (v(tank_p)-v(tank_n))/(v(src_drive_p)-v(src_drive_n))")
        control.append(f"wrdata tank_t{tail:02d}_c{cap:02d}.dat h")
    return (bench.CORE + bench.BOARD +
            "vsup vdd 0 {vdd}\n"
            "vsrc_p src_drive_p 0 dc 0 ac 0.5\n"
            "vsrc_n src_drive_n 0 dc 0 ac 0.5 180\n" +
            bench.pin_sources(setup.vdd, bench.code_levels(*points[0], det_en=1)) + bench.SOLVER +
            ".control\n" + "\n".join(control) + "\n.endc\n")


# Cycle by cycle

def cycle_grid(time, start, stop, points=128):
    """Whole source cycles inside [start, stop), each sampled at points uniform instants."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasureError("window outside the record")
    first = math.ceil(start / PERIOD - 1e-6)
    last = math.floor(min(stop, time[-1]) / PERIOD + 1e-6)
    if last - first < 1:
        raise measure.MeasureError("no whole cycle in the window")
    cycles = np.arange(first, last)
    offsets = np.arange(points) / points
    return cycles * PERIOD, (cycles[:, None] + offsets[None, :]) * PERIOD


def tone(time, signal, start, stop):
    """Amplitude and phase (against the source's sine) of the 915 MHz component in each cycle.

    Max minus min on a 27 ps grid wanders by up to 0.3% from cycle to cycle (40 points a
    cycle), a fifth of the band. A lock-in over whole cycles reads about 0.2% low on that grid,
    but by the same amount in every cycle, and ignores the tank's common mode.
    """
    starts, grid = cycle_grid(time, start, stop)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * grid / PERIOD
    in_phase = 2 * np.mean(values * np.sin(angle), axis=1)
    quadrature = 2 * np.mean(values * np.cos(angle), axis=1)
    return starts, np.hypot(in_phase, quadrature), np.unwrap(np.arctan2(quadrature, in_phase))


def cycle_mean(time, signal, start, stop):
    starts, grid = cycle_grid(time, start, stop)
    return starts, np.mean(np.interp(grid, time, signal), axis=1)


def settle_time(starts, values, final, tolerance):
    """Time from the first cycle to the end of the last cycle more than tolerance from final.

    Zero when every cycle is inside. A record whose last cycle is still outside has no
    settle time.
    """
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        raise measure.MeasureError("still outside the band at the end of the record")
    return starts[outside[-1]] + PERIOD - starts[0]


def value_at(starts, values, at):
    """The cycle that holds time at."""
    index = np.searchsorted(starts, at, side="right") - 1
    if not 0 <= index < len(values):
        raise measure.MeasureError("time outside the record")
    return values[index]


# Settled levels and one step

def ring(table):
    return table["time"], table["v(tank_p)"] - table["v(tank_n)"]


def settled_levels(table):
    """Tank amplitude and phase and switch-node levels before the step, where the op's code has settled."""
    window = [t * 1e-9 for t in SETTLED]
    _, amplitude, phase = tone(*ring(table), *window)
    half = len(amplitude) // 2
    drift = abs(np.mean(amplitude[half:]) / np.mean(amplitude[:half]) - 1)
    if drift > 0.1 * SETTLE:
        raise measure.MeasureError(f"the tank still drifts {drift * 100:.2f}% before the step")
    nodes = {node: float(np.mean(cycle_mean(table["time"], table[f"v({node})"], *window)[1]))
             for node in SWITCH_NODES}
    return {"amplitude": float(np.mean(amplitude)), "phase": float(np.mean(phase)), "nodes": nodes}


def changed_nodes(before, after):
    bits = [bit for bit in range(4) if ((before ^ after) >> bit) & 1]
    return [f"xcore.xbank.{node}{bit}" for bit in bits for node in ("node_a", "node_b")]


def step_figures(table, start, end, before, after, slope):
    """Settle figures of a step from code before to code after, against each code's settled levels.

    start and end hold the settled levels of the two codes, from the runs that begin there.
    slope is the tank's phase slope against frequency at 915 MHz at code after (rad/Hz), which
    turns the phase left over at the read into an equivalent shift of the tank's centre.
    """
    at, stop = STEP * 1e-9, (STEP + AFTER) * 1e-9
    read = at + READ_NS * 1e-9
    starts, amplitude, phase = tone(*ring(table), at, stop)
    final = end["amplitude"]
    figures = {"tank_mv": final * 1e3,
               "env_step_pct": abs(start["amplitude"] / final - 1) * 100,
               "env_error_at_read_pct": abs(value_at(starts, amplitude, read) / final - 1) * 100,
               "env_error_at_end_pct": abs(amplitude[-1] / final - 1) * 100}
    # the phase of a run is against the source's own sine, so runs compare directly
    left = value_at(starts, phase, read) - end["phase"]
    left = (left + np.pi) % (2 * np.pi) - np.pi
    figures["centre_error_at_read_ppm"] = abs(left / slope) / bench.F_RF * 1e6

    left_at_read, settle = [], []
    for node in changed_nodes(before, after):
        node_starts, level = cycle_mean(table["time"], table[f"v({node})"], at, stop)
        swing = end["nodes"][node] - start["nodes"][node]
        if abs(swing) < 0.1:
            raise measure.MeasureError(f"{node} moves only {swing * 1e3:.0f} mV between the codes")
        left_at_read.append(abs(value_at(node_starts, level, read) - end["nodes"][node]) / abs(swing) * 100)
        try:
            settle.append(settle_time(node_starts, level, end["nodes"][node], SETTLE * abs(swing)))
        except measure.MeasureError:
            settle.append(None)
    figures["switch_left_at_read_pct"] = max(left_at_read)
    if None not in settle:
        figures["switch_settle_ns"] = max(settle) * 1e9
    try:
        figures["env_settle_ns"] = settle_time(starts, amplitude, final, SETTLE * final) * 1e9
    except measure.MeasureError:
        progress(f"code {before} to {after}: the envelope is still {figures['env_error_at_end_pct']:.2f}% "
             f"from its settled level {AFTER} ns after the step")
    return figures


def phase_slope(freq, response):
    """d(phase)/df at 915 MHz from an AC table."""
    phase = np.unwrap(np.angle(response))
    return float(np.interp(bench.F_RF, freq[1:-1], np.gradient(phase, freq)[1:-1]))


def progress(text):
    print(f"bankstep: {text}", file=sys.stderr, flush=True)


WORST = ["env_settle_ns", "switch_settle_ns", "env_error_at_read_pct", "centre_error_at_read_ppm",
        "switch_left_at_read_pct"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", help="run one pair (fine, coarse or best)")
    args = parser.parse_args()
    setup = Setup(args.corner, ROOT / "build" / "sim" / args.corner / "bankstep")
    print(f"bankstep bench at {setup.corner}, {setup.vdd} V, {setup.temp} C ({setup.view})")
    pairs = [pair for pair in pairs_for(setup.corner) if args.only in (None, pair[0])]

    progress("tank response around 915 MHz at every code")
    points = sorted({(tail, code) for _, tail, _, codes in pairs for code in codes} |
                    {(2, code) for code in bench.CAP_CODES})
    setup.run("tank_ac", "LIMQA bank step: tank over source near 915 MHz",
              tank_ac_body(setup, points, (905e6, 925e6, 21)))
    slopes, gains = {}, {}
    for tail, code in points:
        table = setup.table(f"tank_t{tail:02d}_c{code:02d}.dat")
        freq, response = table["frequency"].real, table["h"]
        slopes[(tail, code)] = phase_slope(freq, response)
        gains[(tail, code)] = abs(np.interp(bench.F_RF, freq, response))
    print(f"best_code = {max(bench.CAP_CODES, key=lambda code: gains[(2, code)])}")

    cases = {}
    for label, tail, source_v, codes in pairs:
        tables, levels = {}, {}
        for before, after in (codes, codes[::-1]):
            progress(f"{label}: tail {tail}, code {before} to {after}")
            name = f"{label}_{before}_to_{after}"
            setup.run(name, f"LIMQA bank step: {label} trial, code {before} to {after}",
                      step_body(setup, name, tail, source_v, before, after))
            tables[before] = setup.table(f"{name}.dat")
            levels[before] = settled_levels(tables[before])
        for before, after in (codes, codes[::-1]):
            name = f"{label}_{before}_to_{after}"
            cases[name] = step_figures(tables[before], levels[before], levels[after], before, after,
                                       slopes[(tail, after)])
            for key, value in cases[name].items():
                print(f"{name}_{key} = {value:.3f}")
    bench.require_draw_check(setup)

    # a case without a figure leaves the worst of it unprinted, so its row fails
    for key in WORST:
        missing = [name for name, figures in cases.items() if key not in figures]
        if missing:
            print(f"bankstep: no {key} for {', '.join(missing)}: still outside the band "
                  f"{AFTER} ns after the step", file=sys.stderr)
        else:
            print(f"{key} = {max(figures[key] for figures in cases.values()):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError) as failure:
        print(f"bankstep: {failure}", file=sys.stderr)
        sys.exit(1)
