"""Block simulations that the model takes its parameters from, at one supply and temperature."""

from dataclasses import dataclass, fields

import numpy as np

from limqa import bench
from limqa.spice import SimError, read_table

SWEEP = (700e6, 1150e6, 91)
F_POINT = 915e6
CAP_REFERENCE = 7
NOISE_LOAD = 100.0

# core in WIDE at the reference capacitor code, seen from a test current into the tank
CORE_PART = bench.CORE + bench.BOARD + """\
vsup vdd 0 {vdd}
vsrc_p src_drive_p 0 0
vsrc_n src_drive_n 0 0
itank tank_n tank_p dc 0 ac 1
"""


def idle_loads(*fixtures):
    """Loads on the bias outputs that a fixture leaves unused, so the operating point converges."""
    return "".join(f"r{name}_idle{k} idle_{name}{k} 0 100k\n" for name in fixtures for k in (1, 2, 3))


# Each fixture has its own bias block and reference, as in the core, so no AC
# couples from one fixture to another through a shared mirror gate.
SWEEP_FIXTURES = """\
* gain stage transconductance and input admittance, tank nets shorted to vdd
xref_gm iref_gm vdd 0 limqa_reference
xbias_gm iref_gm ib_gm idle_gm1 idle_gm2 idle_gm3 vdd 0 limqa_bias
vgm_p gm_drive_p 0 dc 0 ac 0.5
vgm_n gm_drive_n 0 dc 0 ac 0.5 180
cgm_p gm_drive_p gm_in_p 10n
cgm_n gm_drive_n gm_in_n 10n
vgm_short_p gm_tank_p vdd 0
vgm_short_n gm_tank_n vdd 0
xgm gm_in_p gm_in_n gm_tank_p gm_tank_n ib_gm vdd 0 limqa_gain

* gain stage output admittance, inputs grounded for AC
xref_go iref_go vdd 0 limqa_reference
xbias_go iref_go ib_go idle_go1 idle_go2 idle_go3 vdd 0 limqa_bias
cgo_p go_in_p 0 10n
cgo_n go_in_n 0 10n
lgo_p vdd go_tank_p 1
lgo_n vdd go_tank_n 1
igo go_tank_n go_tank_p dc 0 ac 1
xgo go_in_p go_in_n go_tank_p go_tank_n ib_go vdd 0 limqa_gain

* gain stage noise from the 100 ohm source at 290 K through the L match, into a noiseless load
xref_gn iref_gn vdd 0 limqa_reference
xbias_gn iref_gn ib_gn idle_gn1 idle_gn2 idle_gn3 vdd 0 limqa_bias
vgn gn_drive gn_src_n dc 0 ac 1
rgn_source gn_drive gn_src_p 100 temp=16.85
rgn_reference_p gn_src_p 0 1meg noisy=0
rgn_reference_n gn_src_n 0 1meg noisy=0
xgn_match gn_src_p gn_src_n gn_in_p gn_in_n limqa_match
xgn gn_in_p gn_in_n gn_tank_p gn_tank_n ib_gn vdd 0 limqa_gain
lgn_p vdd gn_tank_p 1
lgn_n vdd gn_tank_n 1
rgn_load gn_tank_p gn_tank_n 100 noisy=0

* buffer gain and input admittance, outputs on the mixer input and wiring as in the core
xref_bf iref_bf vdd 0 limqa_reference
xbias_bf iref_bf idle_bf1 ib_bf idle_bf2 idle_bf3 vdd 0 limqa_bias
lbf_p vdd bf_in_p 1
lbf_n vdd bf_in_n 1
ibf bf_in_n bf_in_p dc 0 ac 1
xbf bf_in_p bf_in_n bf_out_p bf_out_n ib_bf vdd 0 limqa_buffer
xbf_mix_p bf_out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xbf_mix_n bf_out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
cbf_wire_p bf_out_p 0 20f
cbf_wire_n bf_out_n 0 20f

* buffer output admittance, inputs grounded for AC
xref_bo iref_bo vdd 0 limqa_reference
xbias_bo iref_bo idle_bo1 ib_bo idle_bo2 idle_bo3 vdd 0 limqa_bias
lbo_p vdd bo_in_p 1
lbo_n vdd bo_in_n 1
cbo_p bo_in_p 0 10n
cbo_n bo_in_n 0 10n
ibo bo_out_n bo_out_p dc 0 ac 1
xbo bo_in_p bo_in_n bo_out_p bo_out_n ib_bo vdd 0 limqa_buffer

* detector input, tank nets at vdd, det_en and az low as in the NARROW hold
xref_dt iref_dt vdd 0 limqa_reference
xbias_dt iref_dt idle_dt1 idle_dt2 idle_dt3 ib_dt vdd 0 limqa_bias
ldt_p vdd dt_p 1
ldt_n vdd dt_n 1
idt dt_n dt_p dc 0 ac 1
xdt dt_p dt_n 0 0 0 dt_det ib_dt vdd 0 limqa_detector
cdt_det dt_det 0 5f

* mixer input and the core's wiring on the outputs
xmix_p mix_p 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xmix_n mix_n 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
cmix_wire_p mix_p 0 20f
cmix_wire_n mix_n 0 20f
rmix_p mix_p 0 1g
rmix_n mix_n 0 1g
imix mix_n mix_p dc 0 ac 1

* the board's coil, centre tap on vdd
xcl cl_p cl_n vdd limqa_coil
icl cl_n cl_p dc 0 ac 1
""" + idle_loads("gm", "go", "gn", "bf", "bo", "dt")

CODE_FIXTURES = """\
.include $ROOT/benches/lib/reference.spice
* negative-gm slices, tank nets at vdd
xref_ng iref_ng vdd 0 limqa_reference
xbias_ng iref_ng idle_ng1 idle_ng2 ib_ng idle_ng3 vdd 0 limqa_bias
lng_p vdd ng_p 1
lng_n vdd ng_n 1
ing ng_n ng_p dc 0 ac 1
xng ng_p ng_n ng_tail4 ng_tail3 ng_tail2 ng_tail1 ng_tail0 ib_ng vdd 0 limqa_negm

* capacitor bank, tank nets at vdd
lbk_p vdd bk_p 1
lbk_n vdd bk_n 1
ibk bk_n bk_p dc 0 ac 1
xbk bk_p bk_n bk_cap3 bk_cap2 bk_cap1 bk_cap0 vdd 0 limqa_capbank
""" + idle_loads("ng")

LARGE_FIXTURE = """\
.include $ROOT/benches/lib/reference.spice
* slices' large-signal current, every slice on, tank nets forced about vdd
xref_ls iref_ls vdd 0 limqa_reference
xbias_ls iref_ls idle_ls1 idle_ls2 ib_ls idle_ls3 vdd 0 limqa_bias
vls_diff ls_diff 0 0
els_p ls_force_p vdd ls_diff 0 0.5
els_n ls_force_n vdd ls_diff 0 -0.5
vls_p ls_force_p ls_p 0
vls_n ls_force_n ls_n 0
xls ls_p ls_n vdd vdd vdd vdd vdd ib_ls vdd 0 limqa_negm
""" + idle_loads("ls")

SWEEP_VECTORS = {
    "y_core": "1/(v(tank_p)-v(tank_n))",
    "gm": "((i(vgm_short_p)-i(vgm_short_n))/2)/(v(gm_in_p)-v(gm_in_n))",
    "y_in_gain": "-i(vgm_p)/(v(gm_in_p)-v(gm_in_n))",
    "y_out_gain": "1/(v(go_tank_p)-v(go_tank_n))",
    "match": "v(gn_in_p)-v(gn_in_n)",
    "a_buffer": "(v(bf_out_p)-v(bf_out_n))/(v(bf_in_p)-v(bf_in_n))",
    "y_in_buffer": "1/(v(bf_in_p)-v(bf_in_n))",
    "y_out_buffer": "1/(v(bo_out_p)-v(bo_out_n))",
    "y_detector": "1/(v(dt_p)-v(dt_n))",
    "y_load": "1/(v(mix_p)-v(mix_n))",
    "y_coil": "1/(v(cl_p)-v(cl_n))",
}


@dataclass
class BlockData:
    """What the block simulations at one supply and temperature gave. Admittances are differential."""

    vdd: float
    temp: float
    freq: np.ndarray
    y_core: np.ndarray        # core at tail 0 and CAP_REFERENCE, over the sweep
    gm: np.ndarray            # gain stage: differential current into the tank per input volt
    y_in_gain: np.ndarray
    y_out_gain: np.ndarray
    match: np.ndarray         # gate voltage per volt of source EMF, gain stage loading the match
    a_buffer: np.ndarray      # voltage gain into the mixer input and wiring
    y_in_buffer: np.ndarray   # with that load on the outputs
    y_out_buffer: np.ndarray
    y_detector: np.ndarray    # detector input at the core's bias, det_en and az low
    y_load: np.ndarray        # mixer input and output wiring
    y_coil: np.ndarray        # the board's coil
    y_negm: np.ndarray        # slices at 915 MHz, tail codes 0 to 31, summed from single bits
    y_bank: np.ndarray        # bank at 915 MHz, capacitor codes 0 to 15, summed from single bits
    noise_gain: np.ndarray    # current density into the tank from the gain stage and its source, A/rtHz
    noise_source: np.ndarray  # the 100 ohm source's share of it
    noise_negm: np.ndarray    # slices' current density at 915 MHz, tail codes 0 to 31
    swing: np.ndarray         # differential tank voltage of the large-signal sweep
    current: np.ndarray       # differential current into the slices there, every slice on
    additivity: np.ndarray    # |Y| of slices at 31 and bank at 15, summed from single bits less as run
    route_ohms: float = 0.0   # the tank route's series resistance, both sides, from limqa_core

    def blend(self, other, weight):
        """Linear mix of two data sets on the same grids, weight of other from 0 to 1."""
        values = {}
        for field in fields(self):
            a, b = getattr(self, field.name), getattr(other, field.name)
            values[field.name] = (1 - weight) * a + weight * b
        return BlockData(**values)


def route_resistance(core=bench.ROOT / "cells" / "limqa_core.spice"):
    """Series resistance of the tank route in limqa_core, both sides, in ohms.

    The route's resistors sit between the core's tank pins and the blocks, in series
    with the coil, so the model adds them to the coil's own resistance.
    """
    total = 0.0
    sides = set()
    for line in core.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("r_route_"):
            if len(fields) < 4:
                raise SimError(f"route resistor without a value: {line}")
            total += float(fields[3])
            sides.add(fields[0].lower())
    if sides != {"r_route_p", "r_route_n"}:
        raise SimError(f"limqa_core must hold r_route_p and r_route_n, found {sorted(sides)}")
    return total


def bit_sources(prefix, width):
    lines = []
    for k in range(width):
        lines.append(f"v{prefix}{k} {prefix}{k}_drive 0 0")
        lines.append(f"r{prefix}{k} {prefix}{k}_drive {prefix}{k} 1k")
    return "\n".join(lines) + "\n"


def code_alters(prefix, code, width, vdd):
    return "".join(f"alter v{prefix}{k} dc = {((code >> k) & 1) * vdd}\n" for k in range(width))


def sweep_body(vdd, name):
    """Core, gain stage, buffer, detector, load and coil over the sweep, and the gain stage's noise."""
    start, stop, count = SWEEP
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op",
               f"ac lin {count} {start} {stop}"]
    control += [f"let {vector} = {expression}" for vector, expression in SWEEP_VECTORS.items()]
    control += [f"wrdata {name}_sweep.dat {' '.join(SWEEP_VECTORS)}",
                f"noise v(gn_tank_p,gn_tank_n) vgn lin {count} {start} {stop} 1",
                "setplot noise1",
                "let noise_total = onoise_spectrum",
                "let noise_source = onoise_rgn_source",
                f"wrdata {name}_noise.dat noise_total noise_source"]
    return (CORE_PART + bench.pin_sources(vdd, bench.code_levels(0, CAP_REFERENCE)) + SWEEP_FIXTURES +
            ".control\n" + "\n".join(control) + "\n.endc\n")


# Each run turns on one bit of the slices and of the bank, the first none and the last all.
BIT_RUNS = [(0, 0), *((1 << bit, (1 << bit) & 15) for bit in range(5)), (31, 15)]


def codes_body(vdd, name):
    """Slices and bank at 915 MHz with each bit on alone, none, and all."""
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for run, (tail, cap) in enumerate(BIT_RUNS):
        control.append(code_alters("ng_tail", tail, 5, vdd).rstrip())
        control.append(code_alters("bk_cap", cap, 4, vdd).rstrip())
        # three points centred on 915 MHz, since a table needs three rows
        control += [f"ac lin 3 {F_POINT * 0.999} {F_POINT * 1.001}",
                    "let y_negm = 1/(v(ng_p)-v(ng_n))",
                    "let y_bank = 1/(v(bk_p)-v(bk_n))",
                    f"wrdata {name}_run{run}.dat y_negm y_bank",
                    f"noise v(ng_p,ng_n) ing lin 3 {F_POINT * 0.999} {F_POINT * 1.001} 1",
                    f"setplot noise{2 * run + 1}",
                    "let noise_negm = onoise_spectrum",
                    f"wrdata {name}_noise{run}.dat noise_negm"]
    return (bit_sources("ng_tail", 5) + bit_sources("bk_cap", 4) + "vsup vdd 0 {vdd}\n" + CODE_FIXTURES +
            ".control\n" + "\n".join(control) + "\n.endc\n")


def by_code(none, bits, width):
    """Every code's value from the value with no bit on and with each bit on alone."""
    return np.array([none + sum(bits[k] - none for k in range(width) if (code >> k) & 1)
                     for code in range(1 << width)])


def large_body(name):
    """The slices' differential current against a forced tank voltage, every slice on."""
    # 10 mV steps keep the describing-function integral smooth at small swings
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               "dc vls_diff -1.6 1.6 0.01",
               "let current = (i(vls_p)-i(vls_n))/2",
               "let swing = v(ls_diff)",
               f"wrdata {name}_large.dat swing current"]
    return ("vsup vdd 0 {vdd}\n" + LARGE_FIXTURE +
            ".control\n" + "\n".join(control) + "\n.endc\n")


def simulate(setup, vdd, temp):
    """Run the block decks at one supply and temperature and read them back."""
    name = f"model_{vdd:.3f}V_{temp:+.0f}C".replace(".", "p").replace("+", "")
    header = setup.header_at(vdd, temp)
    where = f"{vdd:g} V, {temp:g} C"
    setup.run(f"{name}_sweep", f"LIMQA model: core, gain stage and buffer at {where}",
              sweep_body(vdd, name), header)
    setup.run(f"{name}_codes", f"LIMQA model: slices and bank per code at {where}",
              codes_body(vdd, name), header)
    setup.run(f"{name}_large", f"LIMQA model: slices' large-signal current at {where}",
              large_body(name), header)
    return read(setup.rundir, name, vdd, temp)


def read(folder, name, vdd, temp):
    sweep = read_table(folder / f"{name}_sweep.dat")
    missing = [vector for vector in SWEEP_VECTORS if vector not in sweep]
    if missing:
        raise SimError(f"{name}_sweep.dat lacks {', '.join(missing)}")
    noise = read_table(folder / f"{name}_noise.dat")
    freq = sweep["frequency"].real
    if not np.allclose(noise["frequency"].real, freq):
        raise SimError("noise and AC sweeps differ in frequency")

    # gain-stage noise as a current into the tank, from the voltage on its load
    to_current = np.abs(sweep["y_out_gain"] + 1 / NOISE_LOAD)
    runs = []
    for run in range(len(BIT_RUNS)):
        # the middle of three points is 915 MHz
        admittance = read_table(folder / f"{name}_run{run}.dat")
        noise_run = read_table(folder / f"{name}_noise{run}.dat")
        y_negm = admittance["y_negm"][1]
        runs.append((y_negm, admittance["y_bank"][1], (noise_run["noise_negm"][1].real * abs(y_negm)) ** 2))
    none, bits, every = runs[0], runs[1:6], runs[6]
    y_negm = by_code(none[0], [run[0] for run in bits], 5)
    y_bank = by_code(none[1], [run[1] for run in bits[:4]], 4)
    noise_negm = np.sqrt(by_code(none[2], [run[2] for run in bits], 5))
    additivity = (abs(y_negm[31] - every[0]), abs(y_bank[15] - every[1]))

    large = read_table(folder / f"{name}_large.dat")
    return BlockData(
        vdd=vdd, temp=temp, freq=freq,
        y_core=sweep["y_core"], gm=sweep["gm"], y_in_gain=sweep["y_in_gain"],
        y_out_gain=sweep["y_out_gain"], match=sweep["match"], a_buffer=sweep["a_buffer"],
        y_in_buffer=sweep["y_in_buffer"], y_out_buffer=sweep["y_out_buffer"], y_load=sweep["y_load"],
        y_detector=sweep["y_detector"], y_coil=sweep["y_coil"],
        y_negm=y_negm, y_bank=y_bank,
        noise_gain=noise["noise_total"].real * to_current,
        noise_source=noise["noise_source"].real * to_current,
        noise_negm=noise_negm, additivity=np.array(additivity),
        swing=large["swing"].real, current=large["current"].real, route_ohms=route_resistance())
