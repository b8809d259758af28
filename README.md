# LIMQA

LIMQA is a 915 MHz Q-enhanced tuned amplifier for the sub-GHz receiver of a
wireless microcontroller, on SKY130 at 1.8 V. A cascoded gain stage drives an
LC tank whose 27 nH coil sits off the core. In NARROW mode cross-coupled NMOS
slices add a negative conductance across the tank, so the loaded Q rises from
the coil's own value of about 20 to a calibrated 40 to 150. A small state
machine (limqa_cal) finds the tail code at which the tank starts to oscillate
and parks the code two below it. In WIDE mode the slices are off and the tank
runs at its own Q for acquisition.

```
               off-chip L match                off-core coil 27 nH, Q 25, centre tap to vdd
100 ohm src ──────────────────── in_p/in_n ─► gain ─► tank_p/tank_n ─► buffer ─► out_p/out_n ─► mixer 0.25 pF/side
                                               ▲       │    │    │
                                           bias ┘   negm  capbank ◄─ cap[3:0]     detector ─► det
                                                      ▲                  tank ──►  ▲ ▲        │
                                           tail[4:0] ─┘◄──── limqa_cal ── det_en, az ┘        │
                                                               ▲──────────────────────────────┘
```

Every block is a hand-written SPICE subcircuit in `cells/`, on the PDK's
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. `limqa_core` wires them and
carries the estimated wire loads. The calibration logic is SystemVerilog in
`rtl/` and runs inside the transistor benches through ngspice's d_cosim on
Icarus. The core is schematic so far: nothing is drawn or extracted yet.

## Results

Every figure below is from the schematic core (nothing is extracted yet) with
the calibration logic in the loop, from the CI run of
`signoff run signoff/limqa.toml` in a fresh clone on 2026-12-22, at the corners
tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, res and cap high) and ff (1.98 V,
85 °C, res and cap low). The mismatch samples use the PDK's mismatch models
with fixed seeds 1 to 8.

| figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| system gain, whole circuit with limqa_cal, 915 MHz tone (dB) | ≥ 21 | 27.2 | 30.7 | 31.8 | met |
| NARROW gain after calibration, core input to buffer output (dB) | ≥ 21 | 27.6 | 31.5 | 31.9 | met |
| NARROW loaded Q after calibration | 40 to 150 | 67.4 | 98.3 | 118.0 | met |
| NARROW loaded Q, 8 mismatch samples at tt | 40 to 150 | 62.7 to 68.6 | | | met |
| code margin, AC-pole onset minus calibrated code | ≥ 2 | 2 | 2 | 2 | met |
| kick decay to 1% (µs) | ≤ 1 | 0.108 | 0.156 | 0.185 | met |
| centre-frequency error, best capacitor code (%) | ≤ 0.5 | 0.029 | 0.442 | 0.253 | met |
| WIDE −3 dB bandwidth (MHz) | ≥ 30 | 38.0 | 37.6 | 38.6 | met |
| WIDE noise figure, 100 Ω source at 290 K (dB) | ≤ 7 | 4.70 | 3.61 | 5.53 | met |
| supply current, NARROW at the held code (mA) | ≤ 3.2 | 1.58 | | | met |
| supply current, WIDE (mA) | ≤ 3.2 | 1.51 | | | met |
| detector threshold on the tank (mV) | 6 to 18 | 10.2 | 9.8 | 11.9 | met |
| detector threshold, 8 mismatch samples at tt (mV) | 6 to 18 | 9.0 to 12.1 | | | met |
| largest device voltage during calibration (V) | ≤ 1.98 at ff | 1.81 | 1.63 | 2.11 | missed, pending |
| negative-gm step near the onset (µS) | 43 to 80 | 56.9 | 65.0 | 53.7 | printed |
| held code / onset code / capacitor code | | 3 / 5 / 7 | 3 / 5 / 0 | 4 / 6 / 15 | printed |

The model, the logic bench around the model, the stock-flow rows and the
layout do not exist yet, so their rows are not measured.

The rows that are not met yet, and the parts not built yet, are listed with
their reasons in `signoff/pending`, which CI prints.

## Blocks

| block | cell | what it is |
|---|---|---|
| gain stage | limqa_gain | pseudo-differential common-source pair with NMOS cascodes, 330 µA a side at gm/ID near 18 |
| negative-gm cell | limqa_negm | 31 cross-coupled units in binary slices of 1, 2, 4, 8 and 16, each slice on its own tail bit, 23 µA a unit |
| capacitor bank | limqa_capbank | fixed MIM plus four binary bits of MIM, series NMOS switch, MIM, with the switch nodes biased through 300 kΩ |
| buffer | limqa_buffer | NMOS source followers, 250 µA a side, into 0.25 pF a side |
| detector | limqa_detector | AC-coupled RF preamplifier, rectifier and auto-zeroed comparator, threshold 12 mV on the tank |
| bias | limqa_bias | mirrors from the 10 µA reference into each block's own diode |
| calibration | limqa_cal | 5-trial successive-approximation search at 10 MHz, held code two below the onset |

## Ports

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | in | RF input from the off-chip L match |
| tank_p, tank_n | inout | coil terminals, at vdd through the coil's centre tap |
| out_p, out_n | out | buffer outputs to the mixer |
| iref | in | 10 µA reference current sunk into the core |
| tail[4:0] | in | negative-gm code from limqa_cal |
| cap[3:0] | in | capacitor-bank code, a static pin |
| det_en | in | enables the detector's comparator, from limqa_cal |
| az | in | auto-zeroes the comparator, from limqa_cal, high only in tail-off cycles |
| det | out | high while the tank envelope is above threshold |

limqa_cal adds clk, rst_n, start, mode (1 NARROW, 0 WIDE), burst, done, error
and code[4:0]. A calibration is two auto-zero cycles and five trials of 14
cycles (burst, nine cycles of wait, two of synchroniser, two with the tail off
and az high), 7.2 µs at 10 MHz.

## Using it

Two commands do all the set-up on a fresh machine, each installing the Python
packages it needs:

    make sim CORNER=tt MODE=narrow CODE=auto   # the main job: NARROW benches with a calibration
    make check                                  # the tests, signoff on every configuration, the pending list

`make sim` takes CORNER=tt, ss or ff, MODE=narrow or wide and CODE=auto or 0 to
31; a bad value stops it before anything runs. `make sweep CORNER=ff` prints Q
and the onset per tail code from the AC poles. `make test` runs the pytest
cases and the Icarus testbench alone.

The project needs these tools on PATH, as this machine has them: ngspice 45
with d_cosim, Icarus Verilog, Python 3 and `signoff`, the sign-off command
that judges every bench against the locked limits. Only a last line reading
SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed is on
the pending list. The PDK is found under `$PDK_ROOT` (sky130A).

CI (`.ci/run`) installs the system and Python packages it uses, builds the
calibration logic, runs the tests and `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`. On this machine (8 cores) the
whole CI run takes about 19 minutes of wall time and 131 minutes of CPU time;
the narrow bench with its calibration transient is about 10 minutes a run.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | the blocks and limqa_core |
| `rtl/` | limqa_cal and its d_cosim wrapper |
| `benches/` | sign-off benches (system, narrow, wide, noise, detector) and their board parts in `benches/lib/` |
| `benches/blocks/` | block testbenches, run with `tools/blocksim CORNER DECK` |
| `limqa/` | measurement code (pole fit, onset, Q, decay, centre frequency) and the bench runner |
| `tests/` | pytest cases, the Icarus testbench in `tests/rtl/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
