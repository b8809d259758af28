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
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and is drawn in Magic Tcl
from the PDK's device generators, one script a block in `layout/`. Every bench
simulates the blocks' extractions in place of their schematics: the bank, gain
stage and buffer with their resistance, because it sets the bank's loss, the
gain stage's noise and the buffer's gain, and the others with their
capacitance. `limqa_core` joins the blocks with the tank route's series
resistance and the estimated loads of the wiring between them, from the
floorplan note in `doc/`. The calibration logic is SystemVerilog in `rtl/` and runs inside the transistor benches
through ngspice's d_cosim on Icarus, and through the PDK's stock OpenROAD flow
on sky130hd. A Python model (`limqa/model`, on numpy, scipy and scikit-rf)
takes its parameters from block simulations at each corner and gives gain, Q,
centre frequency, noise and compression against codes, supply and
temperature. The datasheet is `doc/datasheet.md`.

## Results

Every figure below is from the CI run (`.ci/run`, which runs `signoff run` on
each configuration in `signoff/`) in a fresh clone of commit 307c12d with an
empty HOME on 2026-12-25. `make signoff` on commit 676d4dd, whose circuits
and benches are the same, gave the same figures (the bank-step centre row
differs in its fourth digit), and the datasheet is built from that run. The
corners are
tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, res and cap high) and ff (1.98 V,
85 °C, res and cap low), with the calibration logic in the loop and the bank
code searched in the system bench. The block configurations limqa_capbank
and limqa_detector add ff with the passives high, and limqa_detector also ss
at 1.62 V and 85 °C. Five configurations ended SIGNOFF PASS, and limqa and
limqa_detector ended SIGNOFF OPEN, with every row that failed on the pending
list. The view column says what was simulated.
"extracted" means every block from its extraction,
as the lighter copy that `make pex` writes (the bank with its resistance
network, the gain stage and buffer with one effective series resistor on
each RF net), joined by `limqa_core`'s route and wire loads. A block name
means that block's full extraction alone, and "model" means the Python model
fitted from block simulations at the corner. The mismatch samples use the
PDK's mismatch models with fixed seeds 1 to 8. The datasheet
(`doc/datasheet.md`) says which run it is built from.

| figure | view | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| system gain, whole circuit with limqa_cal, 915 MHz tone (dB) | extracted | ≥ 21 | 26.3 | 27.8 | 28.9 | met |
| NARROW gain after calibration, core input to buffer output (dB) | extracted | ≥ 21 | 26.5 | 29.1 | 30.2 | met |
| NARROW loaded Q after calibration | extracted | 40 to 150 | 61.1 | 81.3 | 96.0 | met |
| NARROW loaded Q, 8 mismatch samples at tt | extracted | 40 to 150 | 59.5 to 63.5 | | | met |
| code margin, AC-pole onset minus calibrated code | extracted | ≥ 2 | 2 | 2 | 2 | met |
| kick decay to 1% (µs) | extracted | ≤ 1 | 0.097 | 0.130 | 0.152 | met |
| centre-frequency error, best capacitor code (%) | extracted | ≤ 0.5 | 0.369 | 0.167 | 0.129 | met |
| bank reach, code 0 above 915 MHz (%) | extracted | ≥ 0.1 | 5.60 | 0.80 | 10.7 | met |
| bank reach, code 15 below 915 MHz (%) | extracted | ≥ 0.1 | 6.14 | 11.1 | 0.75 | met |
| WIDE −3 dB bandwidth (MHz) | extracted | ≥ 30 | 39.3 | 38.4 | 39.9 | met |
| WIDE noise figure, 100 Ω source at 290 K (dB) | extracted | ≤ 7 | 4.87 | 3.89 | 5.60 | met |
| NARROW noise figure at the held code (dB) | extracted | | 4.97 | 3.98 | 5.72 | printed |
| supply current, NARROW at the held code (mA) | extracted | ≤ 3.2 | 1.50 | | | met |
| supply current, WIDE (mA) | extracted | ≤ 3.2 | 1.43 | | | met |
| largest device voltage during calibration (V) | extracted | ≤ 1.98 at ff | | | 1.923 | met |
| searched bank code / best code from NARROW AC at the held code (system bench) | extracted | | 6 / 6 | 1 / 1 | 13 / 14 | printed |
| centre error at the searched bank code (%) | extracted | ≤ 0.5 (own row) | 0.366 | 0.169 | 0.536 | not met at ff, listed in `signoff/pending` |
| searched code's centre error above the best code's (points) | extracted | ≤ 0.1 (own row) | 0 | 0 | 0.406 | not met at ff, listed in `signoff/pending` |
| tank amplitude at the searched code in the fine trials (mV) | extracted | | 22.8 | 25.4 | 20.2 | printed |
| envelope settle after a bank step under a running source (ns) | extracted | ≤ 300 (own row) | | 101 | 67 | met |
| tank centre still owed by the switch nodes at the read (ppm) | extracted | ≤ 190 (own row) | | 39 | 2.6 | met |
| wrong compare-mode decisions of six (detector bench) | extracted | 0 (own row) | 2 | 2 | 3 | not met, listed in `signoff/pending` |
| wrong compare-mode decisions, 8 mismatch samples at tt | extracted | 0 (own row) | 0 to 2 | | | not met, listed in `signoff/pending` |
| detector threshold on the tank, from rest and after a later auto-zero (mV) | extracted | 6 to 18 | 13.2 to 13.3 | 14.0 to 14.2 | 13.9 to 14.8 | met |
| detector threshold, 8 mismatch samples at tt (mV) | extracted | 6 to 18 | 12.6 to 15.2 | | | met |
| det at the decision time, 18 mV ring after a 36 mV burst | limqa_detector | high | high | high | high | met, and in every sample |
| det at the decision time, 6 mV ring after a 36 mV burst | limqa_detector | low | low | low | low | met, and in every sample |
| detector current, det_en high (µA) | limqa_detector | ≤ 300 | 213 | 156 | 274 | met |
| detector loop at 90% after a 0.5 µs ramp (µs after its end) | limqa_bias, limqa_detector | ≤ 1 | 0 | 0 | 0 | met |
| gain stage gm/ID, each side at the pins (1/V) | limqa_gain with resistance | 14 to 22 | 17.3 | 19.9 | 15.4 | met |
| negative-gm step, each of codes 0 to 16 (µS) | limqa_negm | 43 to 80 | 57.0 to 57.1 | 64.9 to 65.1 | 53.5 | met |
| bank step, each of codes 0 to 15 (% of 1.12 pF) | limqa_capbank with resistance | 1.0 to 2.0 | 1.54 to 1.59 | 1.82 to 1.88 | 1.29 to 1.35 | met |
| bank loss, each of codes 0 to 15 (µS) | limqa_capbank with resistance | ≤ 52 | 18.1 to 32.3 | 20.6 to 42.0 | 16.4 to 26.0 | met |
| buffer gain at 915 MHz into 0.25 pF a side (dB) | limqa_buffer with resistance | ≥ −3 | −2.23 | −2.23 | −2.27 | met |
| detector threshold, the drawn detector alone, from rest and after a later auto-zero (mV) | limqa_detector | 6 to 18 | 13.5 to 13.6 | 14.3 to 14.4 | 14.1 to 15.1 | met |
| detector threshold, the drawn detector alone, from rest and after a later auto-zero, ff at 1.98 V and 85 °C with the passives high (mV) | limqa_detector | 6 to 18 | | | 16.2 to 23.3 | not met (23.3 from rest), listed in `signoff/pending` |
| the same, ss at 1.62 V and 85 °C with typical passives (mV) | limqa_detector | 6 to 18 | | 15.1 to 17.7 | | met |
| det at the decision time, 18 mV ring, first trial from rest, ff with the passives high | limqa_detector | high | | | low | not met, listed in `signoff/pending` |
| bank step / loss, ff at 1.98 V and 85 °C with the passives high (% / µS) | limqa_capbank with resistance | ≤ 2.0 / ≤ 52 | | | 1.87 to 1.95 / 19.8 to 44.5 | met |
| bias error, each output into its block's diode (%) | limqa_bias | ≤ 5 | 0.49 to 0.56 | 2.13 to 2.20 | 0.46 to 0.53 | met |
| negative-gm step near the onset, onset−2 to onset (µS) | extracted | | 56.3 | 63.7 | 53.4 | printed |
| held code / onset code / capacitor code | extracted | | 3 / 5 / 6 | 3 / 5 / 1 | 4 / 6 / 14 | printed |
| model NARROW gain at its calibrated code against the transistors (dB, size of the difference) | model vs extracted | ≤ 1.5 | 0.141 | 0.147 | 0.278 | met |
| model NARROW gain at its calibrated code (dB) | model | ≥ 21 (own row) | 26.4 | 29.0 | 30.0 | met |
| model net tank conductance against the transistors' pole fit (µS, size of the difference) | model vs extracted | ≤ 3 (own row) | 1.44 | 1.11 | 1.82 | met |
| tank conductance the model's block terms leave unexplained (µS, size) | model | ≤ 3 (own row) | 1.38 | 1.10 | 1.85 | met |
| model calibration code against the transistor sweep's onset less two (codes) | model vs extracted | 0 (stretch) | 0 | 0 | 0 | met |
| NARROW input 1 dB compression point, available source power (dBm) | model | ≥ −45 (stretch) | −48.3 | −53.8 | −54.0 | not met, listed in `signoff/pending` |
| failed checks of the calibration bench around the model | RTL | 0 | 0 | | | met |
| outputs unknown after reset in Icarus | RTL | 0 | 0 | | | met |
| worst extra centre error of the capacitor search on the model grid (points) | RTL | | 0.018 | | | printed |
| detailed-route and DRC violations of limqa_cal in the stock flow | stock flow | 0 | 0 | | | met |
| setup / hold slack at the slow corner, 5% derate (ns) | stock flow | ≥ 0 | 8.671 / 0.629 | | | met |
| setup / hold slack at the fast corner, 5% derate (ns) | stock flow | ≥ 0 | 9.526 / 0.158 | | | met |

Every block passes DRC (KLayout and Magic) and LVS in its own configuration:
limqa_gain is 2394 µm², limqa_negm 6331, limqa_capbank 13442, limqa_buffer 644,
limqa_detector 17305 and limqa_bias 1610. The startup figure reads 0 because
the detector's loop reaches 90% of its current before the supply ramp ends.
Each block's own bench was also run once outside CI at the crossings of the
specification's ranges and at ss, 1.62 V and 85 °C, on the block's full
extraction, and the design notes give the figures. Every block row holds
there except the detector's at ff with the passives high, where the threshold
from rest reads 23.3 mV against 18 mV and the first trial's 18 mV ring reads
low. Both are on the pending list. limqa_detector.toml and limqa_capbank.toml
keep that crossing as a corner of their own, and the detector also ss at
1.62 V and 85 °C (17.7 mV from rest). The core with its calibration was run at
the crossings only before the other four blocks were drawn.

Against the CI run of dfd2466, where the gain stage, buffer, detector and bias
were schematic, the drawn core holds the same codes at every corner except
the capacitor code at tt (6 for 7), NARROW Q rises by 3.5 at tt, 5 at ss and
1 at ff, and the bank's fixed MIM, trimmed from 13.22 to 12.76 µm for the drawn
blocks' and the route's capacitance, leaves reach margins of 0.79% at ss and
0.72% at ff where they were 0.61% and 0.35%. The drawn detector's threshold
is re-trimmed on its extraction; its worst mismatch sample at tt is 15.7 mV
against 13.8 mV on the schematic.

The logic bench runs limqa_cal in Icarus against the model fitted on the
lighter extractions of all six blocks at every corner, supply and
temperature (1710 cases: the negm search on every grid point and its
mismatch draws, the capacitor search at both signs of the comparator's
required residual, a sweep of the tank's centre across the bank, and resets,
starts and mode changes on every phase of both kinds of trial), and the flow
rows come from limqa_cal through the stock OpenROAD flow on sky130hd with the
slow and fast Liberty. Seven planted faults are each caught by their check: a
detector auto-zero well on the wrong node and a slipped bias width (each in
both the schematic and the layout, caught by detector_hold_high and
model_narrow_gain), a back-off of one and coarse capacitor windows without
their overlap in limqa_cal (caught by logic_bench), a wrong gate net in the
negm layout, bank switch contacts over part of the strip, and a bias mirror
finger left out of the layout (caught by LVS). The figures not met are listed
with their reasons in `signoff/pending`, which CI prints: the tracking rows at
ff, the detector's compare rows and residual, its threshold and first hold
trial from rest at ff with the passives high, the stretch compression point,
the detector's preamplifier output wiring, one own test case, and the CI time.

## Blocks

| block | cell | what it is |
|---|---|---|
| gain stage | limqa_gain | pseudo-differential common-source pair with NMOS cascodes, 330 µA a side at gm/ID near 18 |
| negative-gm cell | limqa_negm | 31 cross-coupled units in binary slices of 1, 2, 4, 8 and 16, 23 µA a unit; each slice's tails sit under its enable switch and a cascode with its gate on vdd, which keeps the tails inside 1.98 V at full tank swing |
| capacitor bank | limqa_capbank | fixed MIM plus four binary bits of MIM, series NMOS switch, MIM; each switch is two half-width devices contacted along the whole strip, the drivers run on a rail at 0.95 vdd, off switch nodes sit near vdd/2, on a level from an LVT source follower, through 250, 150, 100 and 50 kΩ for bits 0 to 3, so every bit settles within about 100 ns of a step |
| buffer | limqa_buffer | NMOS source followers, 250 µA a side, into 0.25 pF a side |
| detector | limqa_detector | AC-coupled RF preamplifier on a self-biased loop, AC-coupled rectifier and auto-zeroed comparator biased from ibias, threshold 12 mV on the tank; the auto-zero switch's well goes to vdd for the hold |
| bias | limqa_bias | mirrors from the 10 µA reference into each block's own diode |
| calibration | limqa_cal | state machine at 10 MHz: with track high a coarse-to-fine search of the bank code, then a 5-trial successive-approximation search on the tail code, held code two below the onset |

## Ports

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | in | RF input from the off-chip L match |
| tank_p, tank_n | inout | coil terminals, at vdd through the coil's centre tap |
| out_p, out_n | out | buffer outputs to the mixer |
| iref | in | 10 µA reference current sunk into the core |
| tail[4:0] | in | negative-gm code from limqa_cal |
| cap[3:0] | in | capacitor-bank code from limqa_cal (the searched code, or cap_in passed through) |
| det_en | in | enables the detector's comparator, from limqa_cal |
| az | in | auto-zeroes the comparator, from limqa_cal, high only in tail-off cycles |
| cmp | in | puts the comparator in compare mode, from limqa_cal, high only in capacitor trials |
| det | out | high while the tank envelope is above threshold |

limqa_cal adds the pins below.

| pin | dir | function |
|---|---|---|
| clk, rst_n | in | 10 MHz clock and active-low reset |
| start | in | starts a calibration (so does reset) |
| mode | in | NARROW (1) or WIDE (0), acting only once done is high |
| track | in | searches the bank code at each calibration (1), or passes cap_in through (0); read when a calibration starts |
| cap_in[3:0] | in | static bank code, used with track low and restored after an error |
| burst | out | asks the bench source for its input |
| burst_level | out | asks for the capacitor trials' continuous level instead of the 60 ns negm burst |
| done, error, code[4:0] | out | calibration finished, no valid onset or a ring at tail code 2, held tail code |

A negm trial is 14 cycles (burst, nine cycles of wait, two of synchroniser, two
with the tail off and az high). With track low a calibration is two auto-zero
cycles and five negm trials, 7.2 µs at 10 MHz. With track high it starts with
the capacitor search, 4.8 µs of six 8-cycle trials, and then runs the negm
search at the searched code, 12.2 µs in all:

| trials | tail | what happens |
|---|---|---|
| 3 coarse | 0 (WIDE) | compare two codes well apart (5 and 10 first) and keep the part of the window nearer the larger envelope, with two codes shared, so the window goes from 16 codes to 9, 6 and 4 |
| 1 ring check | 2 | a negm-style burst in threshold mode; a tank still ringing at the decision ends the calibration with error set |
| 2 fine | 2 | compare the middle pair of the last four codes, then the pair that won |
| 5 negm | search | the successive-approximation search on the tail code at the searched bank code |

In a capacitor trial the source runs for six cycles. The bank sits on code a
for three cycles while the comparator auto-zeroes on the rectified envelope,
then steps to code b, and three cycles later the comparator (in compare mode,
with no threshold step) says whether the envelope at b exceeds the one held at
a. The coarse trials take about 20 mV on the tank at the best code and the fine
trials 20 to 26 mV, inside the detector preamplifier's linear range. cap holds
the last searched code (cap_in after reset) until a new search ends, so the bank
only steps inside a calibration, and any error restores cap_in.

## Using it

Two commands do all the set-up on a fresh machine, each installing the Python
packages it needs:

    make sim CORNER=tt MODE=narrow CODE=auto   # the main job: NARROW benches with a calibration
    make check                                  # the tests, signoff on every configuration, the pending list

`make sim` takes CORNER=tt, ss or ff, MODE=narrow or wide and CODE=auto or 0 to
31; a bad value stops it before anything runs. MODE=narrow runs the AC sweeps,
the calibration transient, the AC, .noise and kick at the held code, then the
WIDE AC and .noise; MODE=wide runs the last two. It names each step as it
starts and says at the end where the decks and logs are. `make sweep
CORNER=ff` prints Q and the onset per tail code from the AC poles. Both say
which blocks are extracted. `make test` runs the pytest cases and the Icarus
testbench alone.

The model and the logic have targets of their own:

| command | what it does |
|---|---|
| `make model CORNER=tt` | fits the model from block simulations at that corner over the supply and temperature grid, prints it, and writes a Touchstone file of the core at the held code into `build/model/` |
| `make cal` | runs limqa_cal in Icarus against the model's tank and detector at every corner, supply and temperature (the logic bench) |
| `make recal CORNER=tt` | calibrates at one end of the temperature range and measures at the other, on the transistors and the model; the tt record is `doc/recalibration_run.txt` |
| `make flow` | runs limqa_cal through the stock OpenROAD flow and prints route violations and the slow and fast slacks |
| `make datasheet` | builds `doc/datasheet.md` and its curves from the last signoff run and the model |

`make layout` draws the six blocks into `build/layout/` (`DRAWN=limqa_gain`
draws one), `make drc` and `make lvs` check them with `signoff`, and `make
pex` writes their extraction to `build/extracted/`, where `make sim` and
`make sweep` pick it up. Each block's own rows judge its full extraction.
`make pex` also writes the lighter copies that every limqa bench and `make
sim` simulate (`tools/reduce_extraction.py`): resistors off the bank's tank
and switch nets shorted, with the bank's network kept there; the gain stage's
tank and input nets and the buffer's tank nets each as one resistor at the
network's effective series resistance; capacitors under 0.1 fF left out;
dummies dropped; and parallel fingers on the same nets written as one
instance with m and mult. Every AC and transient run of the core sets
`.option klu pivrel=1`, because looser pivoting makes Newton crawl on the
extracted networks. `make layout_png` renders the six pictures in `doc/`.
`tools/blocksim CORNER DECK` runs a block testbench, and CORNER may also be a
crossing from `limqa/kit.py` (ss_1v98, ff_1v62, ss_plow, ff_phigh, tt_phigh,
tt_plow).

The project needs these tools on PATH, as this machine has them: ngspice 45
with d_cosim, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with
the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and `signoff`, the sign-off command
that judges every bench against the locked limits. Only a last line reading
SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed is on
the pending list. The PDK is found under `$PDK_ROOT` (sky130A).

CI (`.ci/run`) installs the system and Python packages it uses, builds the
calibration logic and the layout, runs the tests and `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. On this machine
(8 cores) the CI run of 307c12d, with the bank code searched in the system
bench, took 44 minutes of wall time, of which limqa's spec check took 37.
That is well over the plan's 30 minutes, and the miss is on the pending list.
A time point of the core's transients now costs about 3.3 ms against about
2.3 ms before the bank's follower and the detector's dummies, and each system
run carries the 4.8 µs capacitor search, so in the CI run of 9e4a486 the three
system runs took 26 to 27 minutes each under load. Before that run, a narrow
and a system run at ss were timed together, alongside a system run at ff and the logic bench:
14.5 and 23.7 minutes, 38 together against the plan's 25.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | the blocks and limqa_core |
| `layout/` | the Magic Tcl scripts that draw the six blocks, one a block |
| `rtl/` | limqa_cal and its d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's configuration, SDC and timing script for limqa_cal |
| `benches/` | sign-off benches (system, narrow, wide, noise, detector, startup, model, logic, flow, and the blocks' own gain, negm, capbank, buffer and bias), the recalibration run, and their board parts in `benches/lib/` |
| `benches/blocks/` | block testbenches, run with `tools/blocksim CORNER DECK` |
| `limqa/` | measurement code (pole fit, onset, Q, decay, centre frequency), netlist flattening, the bench runner, and the tank and detector model of the calibration trials |
| `limqa/model/` | the model: block simulations, tank and signal path, scikit-rf networks, recalibration interval |
| `tests/` | pytest cases, the Icarus testbenches in `tests/rtl/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the core, and each drawn block), the locked limits and the pending list |
| `doc/` | datasheet and its curves (made by `tools/datasheet.py`), floorplan, design review, design notes, the recalibration record and the layout pictures (made by `tools/layout_png.py`) |
| `tools/` | blocksim, the layout picture renderer, the datasheet generator and the lighter copies of the extractions for the long benches |
