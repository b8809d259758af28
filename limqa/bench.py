"""Bench pieces shared by the command benches: the core on its board, code sweeps and calibration."""

import functools

import numpy as np

from limqa import calmodel, measure, netlist
from limqa.spice import ROOT, SimError

F_RF = 915e6
START_CAP = 7
TAIL_CODES = range(32)
CAP_CODES = range(16)
SWEEP = (800e6, 1060e6, 521)
FIT_SPAN = 0.04
# trapezoidal RF transients at 40 points a 915 MHz cycle or more
MAX_STEP = "27p"
# KLU in every AC and transient run of the core, whose blocks come with their extraction.
# Never in .noise, which KLU breaks. With a loose pivot threshold Newton takes many
# iterations a point at some codes (19 on the bank's network at the default, and the drawn
# core's narrow calibration at ss crawled at pivrel=0.1), so KLU pivots on every column.
SOLVER = ".option klu pivrel=1\n"

# The core goes first in every deck, so every run of a bench draws the same mismatch.
CORE = ("xcore vdd 0 in_p in_n tank_p tank_n out_p out_n iref "
        "tail4 tail3 tail2 tail1 tail0 cap3 cap2 cap1 cap0 det_en az cmp det limqa_core\n")

BOARD_PARTS = """\
.include $ROOT/benches/lib/board.spice
xboard src_p src_n in_p in_n tank_p tank_n out_p out_n vdd 0 limqa_board
.include $ROOT/benches/lib/reference.spice
xreference iref vdd 0 limqa_reference
"""

BOARD = BOARD_PARTS + """\
rsrc_p src_drive_p src_p 50
rsrc_n src_drive_n src_n 50
"""

STATIC_PINS = ["tail4", "tail3", "tail2", "tail1", "tail0", "cap3", "cap2", "cap1", "cap0", "det_en", "az", "cmp"]


def bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


def pin_sources(vdd, levels):
    """Logic pins driven through 1 kohm, levels {pin: 0 or 1}."""
    lines = []
    for pin, level in levels.items():
        lines.append(f"v{pin} {pin}_drive 0 dc {level * vdd}")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines) + "\n"


def code_levels(tail, cap, det_en=0, az=0, cmp=0):
    levels = dict(zip(STATIC_PINS[:5], bits(tail, 5)))
    levels.update(zip(STATIC_PINS[5:9], bits(cap, 4)))
    levels.update(det_en=det_en, az=az, cmp=cmp)
    return levels


def alter_lines(vdd, levels):
    return "".join(f"alter v{pin} dc = {level * vdd}\n" for pin, level in levels.items())


def ac_body(setup, points, sweep=SWEEP):
    """AC runs of the core for each (tail, cap) point, one wrdata file each."""
    start, stop, count = sweep
    first = code_levels(*points[0])
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op", probe_lines(setup).rstrip()]
    for tail, cap in points:
        control.append(alter_lines(setup.vdd, code_levels(tail, cap)).rstrip())
        control.append(f"ac lin {count} {start} {stop}")
        control.append("let h = (v(out_p)-v(out_n))/(v(in_p)-v(in_n))")
        control.append(f"wrdata ac_t{tail:02d}_c{cap:02d}.dat h")
    return (CORE + BOARD +
            "vsup vdd 0 {vdd}\n"
            "vsrc_p src_drive_p 0 dc 0 ac 0.5\n"
            "vsrc_n src_drive_n 0 dc 0 ac 0.5 180\n" +
            pin_sources(setup.vdd, first) + SOLVER +
            ".control\n" + "\n".join(control) + "\n.endc\n")


def ac_responses(setup, name, points, sweep=SWEEP):
    setup.run(name, f"LIMQA {name}: NARROW AC over codes", ac_body(setup, points, sweep))
    responses = {}
    for tail, cap in points:
        table = setup.table(f"ac_t{tail:02d}_c{cap:02d}.dat")
        responses[(tail, cap)] = (table["frequency"].real, table["h"])
    return responses


def held_response(setup, tail, cap, centre, points=2601):
    """Fine AC within 4% of a resonance, for Q from the -3 dB points and the peak gain."""
    sweep = (centre * 0.96, centre * 1.04, points)
    return ac_responses(setup, "held_ac", [(tail, cap)], sweep)[(tail, cap)]


def fit_near_peak(freq, response, span=FIT_SPAN):
    centre = freq[np.argmax(np.abs(response))]
    window = (freq > centre * (1 - span)) & (freq < centre * (1 + span))
    return measure.fit_resonance(freq[window], response[window])


def tail_sweep(setup, name, cap):
    """Resonance per tail code at one capacitor code, from the AC poles."""
    responses = ac_responses(setup, name, [(tail, cap) for tail in TAIL_CODES])
    return {tail: fit_near_peak(*responses[(tail, cap)]) for tail in TAIL_CODES}


def cap_sweep(setup, name, tail):
    responses = ac_responses(setup, name, [(tail, cap) for cap in CAP_CODES])
    return {cap: fit_near_peak(*responses[(tail, cap)]) for cap in CAP_CODES}


def held_prediction(resonances):
    onset = measure.onset_code(resonances)
    if onset is None:
        raise SimError("no tail code oscillates in the AC sweep")
    return onset, max(onset - 2, 0)


def choose_cap(setup, name):
    """Capacitor code nearest 915 MHz at the held code predicted from the AC poles."""
    onset, held = held_prediction(tail_sweep(setup, f"{name}_tail", START_CAP))
    centres = {cap: r.f0 for cap, r in cap_sweep(setup, f"{name}_cap", held).items()}
    return measure.best_cap_code(centres), centres


# Calibration in the loop

CLOCK_NS = 100
RESET_NS = 300
CAL_CYCLES = calmodel.CALIBRATION_CYCLES
CAL_END_NS = RESET_NS + (CAL_CYCLES + 3) * CLOCK_NS
# with the capacitor search ahead of the negm search
CAL_CYCLES_TRACK = calmodel.TRACK_CALIBRATION_CYCLES
# A 0.8 mV burst from the source leaves about 40 mV differential on a near-onset tank at tt,
# which the slices carry linearly, against the 12 mV detector threshold.
BURST_V = 0.8e-3
# Capacitor trials: about 20 mV on the tank at the best code in WIDE, and 20 to 26 mV at
# tail code 2, still inside the detector preamplifier's linear range. The fine level is twice
# the 12 mV first used, because rect grows with its square and the comparator's compare
# residual (about 1 mV at rect) swamped the fine steps at 12 mV.
COARSE_V = 1.0e-3
FINE_V = 0.7e-3
COSIM_PATH = "build/rtl/limqa_cal_cosim"
COSIM_BINARY = ROOT / COSIM_PATH
COSIM = f'.model limqa_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/{COSIM_PATH}"]\n'

# Mismatch probes: every run of a bench prints the threshold shift that the kit's
# mismatch draw gave these devices, and Setup fails the bench when two runs differ.
# The shift (delvto) does not move with bias, so a transient and an AC run compare.
def core_devices(setup):
    """Every transistor of the core as the bench simulates it, flattened under xcore."""
    return _flattened_core(tuple(setup.cell_files))


# every run of a bench prints the probes, so the netlists are read once
@functools.lru_cache(maxsize=None)
def _flattened_core(cell_files):
    subckts = netlist.read_subckts([*cell_files, ROOT / "cells" / "limqa_core.spice"])
    ports = subckts["limqa_core"][0]
    return netlist.transistors(subckts, "limqa_core", "xcore", [p if p != "vss" else "0" for p in ports])


def _widest(devices):
    return max(devices, key=lambda device: device[3].get("w", 0.0), default=None)


PROBES = {
    "negm_diode": lambda devices: next((d for d in devices if d[0].startswith("xcore.xnegm.")
                                        and d[1]["d"] == d[1]["g"] == "xcore.ib_negm"), None),
    "negm_tail": lambda devices: next((d for d in devices if d[0].startswith("xcore.xnegm.")
                                       and d[1]["g"] == "xcore.ib_negm" != d[1]["d"]), None),
    "bank_switch": lambda devices: _widest([d for d in devices if d[0].startswith("xcore.xbank.")
                                            and d[2].endswith("nfet_01v8")]),
    "detector_sense": lambda devices: next((d for d in devices if d[1]["g"] == "xcore.xdetector.sense"), None),
}


def probe_lines(setup):
    """Control lines that print each probe's threshold shift after the deck's analysis."""
    devices = core_devices(setup)
    lines = []
    for name, pick in PROBES.items():
        device = pick(devices)
        if device is None:
            raise SimError(f"no device for the mismatch probe {name}")
        path, _, model, _ = device
        lines.append(f"let probe_{name} = @m.{path}.m{model}[delvto]")
        lines.append(f"echo probe_{name} = $&probe_{name}")
    return "\n".join(lines) + "\n"


def require_draw_check(setup, runs=2):
    if setup.draw_runs < runs:
        raise SimError(f"only {setup.draw_runs} runs printed the mismatch probes, {runs} needed")


def source_lines(tone_start_ns=None, tone_v=0.0):
    """Differential source: calibration bursts at the level the logic asks for, and an optional tone."""
    envelope = (f"{BURST_V / 2}*v(burst_env) + {COARSE_V / 2}*v(coarse_env) + "
                f"{FINE_V / 2}*v(fine_env)")
    if tone_start_ns is not None:
        envelope += f" + {tone_v / 2}*(time > {tone_start_ns}e-9)"
    return (f"bsrc_p src_drive_p 0 v = ({envelope})*sin(2*pi*{F_RF}*time)\n"
            f"bsrc_n src_drive_n 0 v = -({envelope})*sin(2*pi*{F_RF}*time)\n")


def harness_lines(mode_source="dc {vdd}", reset_ns=RESET_NS, track=False, cap_in=START_CAP):
    """limqa_cal with its clock, reset and static pins; it drives the core's tail, cap and detector pins."""
    # Without its compiled logic d_cosim runs on with no outputs, or hangs at the first step.
    if not COSIM_BINARY.is_file():
        raise SimError(f"{COSIM_BINARY} is missing: run make rtl first")
    statics = "".join(f"vcap_in{k} cap_in{k} 0 dc {{{level}*vdd}}\n"
                      for k, level in zip(range(3, -1, -1), bits(cap_in, 4)))
    return (".include $ROOT/benches/lib/cal_harness.spice\n" + COSIM +
            "xcal clk rst_n start mode det track cap_in3 cap_in2 cap_in1 cap_in0 "
            "tail4 tail3 tail2 tail1 tail0 det_en az cmp cap3 cap2 cap1 cap0 "
            "burst_env coarse_env fine_env done error code4 code3 code2 code1 code0 vdd 0 limqa_cal_harness\n"
            f"vclk clk_drive 0 pulse(0 {{vdd}} {CLOCK_NS // 2}n 1n 1n {CLOCK_NS // 2 - 1}n {CLOCK_NS}n)\n"
            "rclk clk_drive clk 100\n"
            f"vrst rst_drive 0 pwl(0 0 {reset_ns}n 0 {reset_ns + 1}n {{vdd}})\n"
            "rrst rst_drive rst_n 100\n"
            "vstart start_drive 0 0\n"
            "rstart start_drive start 100\n"
            f"vmode mode_drive 0 {mode_source}\n"
            "rmode mode_drive mode 100\n"
            f"vtrack track 0 dc {{{int(track)}*vdd}}\n" + statics)


def read_bits(figures, prefix, width, vdd):
    """A code from its pins' levels, printed as prefix{width-1} .. prefix0."""
    try:
        levels = [figures[f"{prefix}{k}"] for k in range(width - 1, -1, -1)]
    except KeyError as missing:
        raise SimError(f"the run printed no {missing}") from None
    code = 0
    for level in levels:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise SimError(f"a {prefix} pin sits between the rails")
        code = 2 * code + (level > vdd / 2)
    return code


def read_code(figures, vdd):
    """Held code from the code pins' levels, printed as code4 .. code0."""
    return read_bits(figures, "code", 5, vdd)


def pin_finds(at_ns):
    pins = ["code4", "code3", "code2", "code1", "code0", "done", "error"]
    return "".join(f"meas tran {pin} find v({pin}) at={at_ns}n\n" for pin in pins)


def logic_level(figures, name, vdd):
    level = figures.get(name)
    if level is None or 0.1 * vdd < level < 0.9 * vdd:
        raise SimError(f"{name} is missing or between the rails")
    return int(level > vdd / 2)


def calibrate(setup, name, cap):
    """One calibration transient with limqa_cal in d_cosim, the bank on cap; returns the held code."""
    body = (CORE + BOARD +
            "vsup vdd 0 {vdd}\n" +
            harness_lines(cap_in=cap) + source_lines() + SOLVER +
            ".option method=trap\n"
            ".control\n"
            "save v(tank_p) v(tank_n) v(det) v(burst_env) v(done) v(error) v(det_en) v(az)"
            " v(code4) v(code3) v(code2) v(code1) v(code0)\n"
            f"tran {MAX_STEP} {CAL_END_NS}n 0 {MAX_STEP}\n" +
            pin_finds(CAL_END_NS - 20) + probe_lines(setup) +
            "rusage all\n"
            ".endc\n")
    figures = setup.run(name, "LIMQA calibration transient", body)
    return {"code": read_code(figures, setup.vdd),
            "done": logic_level(figures, "done", setup.vdd),
            "error": logic_level(figures, "error", setup.vdd)}


# Noise

NOISE_BOARD = BOARD_PARTS + """\
vin source_drive src_n dc 0 ac 1
rsource source_drive src_p 100 temp=16.85
rreference_p src_p 0 1meg noisy=0
rreference_n src_n 0 1meg noisy=0
"""


def noise_figure(setup, name, tail, cap, f_centre):
    """Spot noise figure at f_centre from .noise, 100 ohm differential source at 290 K."""
    body = (CORE + NOISE_BOARD +
            "vsup vdd 0 {vdd}\n" +
            pin_sources(setup.vdd, code_levels(tail, cap)) +
            ".control\n"
            f"noise v(out_p,out_n) vin lin 1 {f_centre:.6e} {f_centre:.6e} 1\n"
            "let nf_db = 20*log10(onoise_spectrum/onoise_rsource)\n"
            "echo nf_db = $&nf_db\n"
            ".endc\n")
    figures = setup.run(name, f"LIMQA {name}: noise figure", body)
    if "nf_db" not in figures:
        raise SimError(f"{name} printed no nf_db")
    return figures["nf_db"]
