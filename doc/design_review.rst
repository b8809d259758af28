LIMQA design review
===================

The plan was reviewed before any design work by reviewers who saw only the
specification, the plan and the locked limits. They worked concrete cases through
it by hand and from the kit's model files, and reported only faults they could
show. A second reading of the plan added four cases (A to D below). Every fix is
in the architecture the blocks were built to. The last column says whether the
run that covers a finding exists in this repository.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 1
     - A single cross-coupled pair on a binary tail steps only 34 to 47 µS per
       code near the onset in moderate inversion, so the held code gives Q of
       146 at tt and up to 221 at ff.
     - high
     - Binary slices, each on its own tail bit, so gmn is linear in code. Step
       of 50 to 65 µS at 27 °C.
     - narrow bench prints gm_step at every corner; narrow_q at every corner
       and over 8 mismatch samples; ``make sweep``
     - yes
   * - 2
     - A plain rectifier turns a 10 mV threshold into 0.2 mV against a
       comparator offset σ of 1.5 to 3.4 mV, and a 200 ns burst has a spectral
       null about 5 MHz off the carrier.
     - high
     - About 20 dB of RF gain ahead of the rectifier, comparator auto-zeroed in
       the tail-off cycles, threshold 12 mV (6 to 18 mV), burst of at most 60 ns.
     - detector bench, threshold_mv at every corner and over 8 mismatch samples
     - yes
   * - 3
     - The bank's switch nodes float between two MIMs, sit near 0.9·vdd after
       power-up and leave the on switches off. AC benches hide it because their
       operating point puts the nodes at 0 V.
     - high
     - Switch nodes biased through at least 200 kΩ of res_high_po.
     - system bench starts from a supply ramp and prints each bank switch's
       Vgs 1 µs after it; so does the capacitor-bank ramp testbench
     - yes
   * - 4
     - Cutting the tail as soon as det rises reads unstable codes as stable or
       follows the burst level, and does not limit stress.
     - high
     - Decide only at the end of the wait. Cascode gate referenced to vdd.
     - Icarus testbench case for a stable ring that starts above threshold;
       stress_v from the system bench
     - yes
   * - 5
     - With the tail forced to 0 in WIDE, a calibration after reset in WIDE
       ends at code 31 and holds 29. A mode change mid-search holds a code
       above the onset.
     - high
     - Trial codes drive the tail in either mode, mode gates only the held code
       once done, a mode change during calibration does nothing, every error
       holds code 0.
     - Icarus testbench cases: reset in WIDE then NARROW, a mode toggle in each
       trial, det stuck low, det stuck high
     - yes
   * - 6
     - A 1.8% bank step grows to 2.09% at cap-high through the MIM edge term,
       so the best code can be 0.515% off, and choosing it at tail code 0 adds
       up to 0.5% more.
     - medium
     - Step of 1.62% at typical including the edge term, fixed part 0.88 to
       0.90 of the tank, code chosen from NARROW AC at the predicted held code.
     - narrow bench prints fc_error_pct for the chosen code and its neighbours
     - yes
   * - 7
     - Gear integration at 30 points a cycle damps the tank like 26 µS, so the
       transient onset lands one code late and code_margin reads 1.
     - medium
     - Trapezoidal integration with a step of at most 27 ps in every RF
       transient.
     - code_margin at every corner
     - yes
   * - 8
     - One calibration transient is about 6 minutes; a second per narrow run
       pushes CI past its budget.
     - medium
     - One calibration per bench, faults on short benches.
     - CI wall time recorded in the README
     - yes
   * - 9
     - gmn drifts with temperature at a held code, so a tank calibrated at
       85 °C oscillates at 0 °C.
     - medium
     - The datasheet states the recalibration interval from the model.
     - ``make recal`` calibrates at one temperature end and measures the AC,
       the gain and the kick at the other, on the extracted core at tt and on
       the model (``doc/recalibration_run.txt``); the datasheet states the
       interval from the model at every corner
     - yes
   * - 10
     - The model row has no error budget: 1.5 dB at Q of 150 allows only 8 µS
       of gnet error.
     - medium
     - g0 from the core's WIDE AC and gmn from the slices at the core's bias,
       each term held to 3 µS.
     - model bench prints gnet_error_us beside gain_error_db (1.35 / 1.16 /
       1.38 µS at tt / ss / ff in the CI run on 4e261b6)
     - yes
   * - 11
     - The −45 dBm compression point is out of reach with the first pair.
     - low
     - Slices at gm/ID of 10 and a low match step-up; the stretch row is
       printed and no binding row is traded for it.
     - model bench prints p1db_dbm at every corner; −49.0 / −54.9 / −55.5 dBm,
       listed as not met in ``signoff/pending``
     - yes

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - A
     - If det_en powers the whole detector, its tank loading (about 15 µS)
       disappears after calibration, so a code calibrated at 85 °C can end
       with Q above 150 and a margin of one code.
     - high
     - The detector's input stage stays biased in every mode and det_en gates
       only the rectifier and comparator. The NARROW AC benches run in that
       state.
     - narrow bench (AC with det_en low, calibration with det_en high)
     - yes
   * - B
     - The plan clocked the auto-zero from det_en, which stays high for the
       whole calibration, and trial 1 was decided before any auto-zero.
     - high
     - limqa_cal drives az, high only in tail-off cycles, and starts every
       calibration (restarts too) with two tail-off cycles of az.
     - Icarus testbench checks az against the cycle table, restart included
     - yes
   * - C
     - Off switch nodes biased to vdd put 1.98 V across an off switch before
       any swing at ff, and the burst swing couples on top.
     - high
     - Off switch nodes biased near 1.2 V. The bank's switches are counted in
       stress_v.
     - system bench stress_v; capacitor-bank block bench
     - yes
   * - D
     - Signed errors would pass one-sided limits when they are large and
       negative.
     - medium
     - fc_error_pct, gain_error_db and cal_code_error are magnitudes.
     - pytest cases for fc_error_pct, the model's gain agreement and its
       calibration code error, each of either sign
     - yes

Review of the first schematic core
----------------------------------

The first schematic core was reviewed from its netlists and from calibration
transients at tt and ff, and with cases the benches did not run (ff with the
passives high, the cap-low crossings, stress during high-code trials). Each
fix below has a run in this repository that shows it. Figures are from the
runs named in the README's results table unless a case names its own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 12
     - The auto-zero PMOS had its well on amp1. With det high amp1 falls to
       about 0.05 V, the junction on the held sense node is forward-biased,
       and the effective threshold rises through the wait. At ff with the
       passives high code 5 (net −5.3 µS) read stable and the calibration held
       4 against an onset of 5. On the new bench case det was low at the
       decision time at tt and ff.
     - high
     - The switch's well follows amp1 only during auto-zero and sits at vdd
       for the hold. Tying it to vdd alone would have raised the ss threshold,
       so it is switched instead.
     - detector bench: a 36 mV burst, then a ring held at 18 mV must read high
       and one held at 6 mV low at the decision time, at every corner and
       over 8 mismatch samples (own rows detector_hold_high and
       detector_hold_low); planted fault with the well back on amp1
     - yes
   * - 13
     - The tank's corner shift used the bank's whole reach: code 0 at ss sat
       0.44% above 915 MHz and code 15 at ff 0.31% above it, so the ff
       frequency error was the reach, not the step. The drawn bank and
       negative-gm cell then added about 100 fF and 46 fF a side, and the
       extracted core sat at code 0 at ss, 4.1% low.
     - high
     - Bank step near 2% at cap-high with small node parasitics, fixed MIMs
       trimmed from 14.26 to 13.36 µm on the extracted core, tank wire loads
       inside the drawn blocks taken out of limqa_core.
     - narrow prints bank_reach_high_pct and bank_reach_low_pct at every
       corner, held at 0.1% or more by own rows; capbank_step on the drawn
       bank
     - yes
   * - 14
     - During trials at codes of 16 and above the slice tails reached 2.11 V
       at ff, and an on bank switch, with its gate at vdd, reached 1.985 V
       from tank ripple.
     - high
     - One cascode a slice with its gate on vdd above the enable switch and
       the unit tails. Bank drivers on a rail at 0.95 vdd, off switch nodes at
       vdd/2, input buffers on a foot at vdd/20.
     - system bench stress_v at ff (own row system_stress); negm and bank
       stress testbenches at ff and ss
     - yes
   * - 15
     - The benches' reference current was ideal and flowed from t = 0 while
       vdd ramped, so start-up was flattered.
     - medium
     - Every command bench, the WIDE decks and the start-up bench feed iref
       from a PMOS mirror on the bench supply.
     - startup bench (locked row detector_startup), system bench
     - yes
   * - 16
     - The mismatch draw of the calibration transient was compared with the
       AC runs' only by a printed figure, and the system bench compared
       nothing.
     - medium
     - Every run prints the threshold shift of the negative-gm reference
       diode, a slice tail, the widest bank switch and the comparator's input
       device, found in the netlist the run simulates, and the narrow and
       system benches stop with a message when two runs differ.
     - narrow and system benches at every corner and sample
     - yes
   * - 17
     - The detector's reference input ended in a diode, and the detector drew
       378 µA at ff against its 300 µA budget.
     - low
     - ibias now biases the comparator's load stages, and the preamplifier
       runs at 5/8 of its former current at the same density.
     - detector bench prints idd_ua (own row detector_current, 300 µA)
     - yes
   * - 18
     - make sim ran no .noise and printed nothing for minutes.
     - medium
     - The narrow bench prints the NARROW noise figure at the held code (no
       row), make sim adds the WIDE AC and .noise decks, names each step as it
       starts, and says where the results are.
     - make sim
     - yes
   * - 19
     - Finding 9 on the first schematic core at tt: calibrated at 85 °C (held
       4) the core at −40 °C sat at its onset, and calibrated at −40 °C (held
       2) it had Q 39.1 and 21.7 dB at 85 °C.
     - medium
     - The datasheet states the recalibration interval from the model at
       every corner, with the specification's coil and with a copper coil,
       beside one transistor run. A bias that holds the step over temperature
       is left for later.
     - ``make recal`` and the datasheet's recalibration section. On the
       extracted core with the bank's resistance (commit dfd2466) the −40 °C
       calibration holds 3 and gives Q 51.1, 24.0 dB and a kick decay of
       0.082 µs at 85 °C, and the 85 °C one sits one code below the onset at
       −40 °C with Q about 990.
     - yes

Review of the drawn blocks
--------------------------

Once limqa_negm and limqa_capbank were drawn and the model, logic bench and
flow were in, the CI run was repeated in a fresh clone, the calibration
transients at ss and ff were read from the drawn core, and the two layouts and
the model were read again. The bank was also extracted with its resistance,
which no bench had done. Row 29, the four blocks still to be drawn, is
answered with the plan review below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 20
     - With its resistance extracted the drawn bank lost 50 µS at code 0 and
       149 µS at code 15 at tt, against 15 and 16 µS from the capacitance
       extraction every bench used. The switch contacts covered 45% of each
       strip at opposite ends, both tank pins sat at one end of 115 µm of
       2 µm metal 4, the fixed MIMs fed their bottom plates through 0.48 µm
       straps, and every via was a single cut.
     - high
     - Switches of two half-width devices contacted along the whole strip,
       two cuts at every via of the plate-to-switch stack, fixed MIMs turned
       to meet their buses over their full width, buses on metal 4 and 5
       labelled at the middle, fixed MIMs re-trimmed from 13.36 to 13.22 µm.
       Both configurations extract the bank with resistance, and the long
       benches take it with the resistance on the RF nets only.
     - locked row capbank_loss (52 µS, every code and corner) on the full
       extraction; planted fault with the contacts back over 45% of the strip
     - yes
   * - 21
     - The tail DAC's reference diode sat 44 µm from slice 0, and the top tail
       row's 368 µA returned down a 0.5 µm metal 3 bus, so those tails ran
       about 1.4% low. Slice 4 filled the outer columns.
     - medium
     - Both tail rows together, point-symmetric about the diode in the
       centre place beside slice 0, slices interleaved, vss on a 2 µm metal 2
       and metal 3 strap at each row into a wide bus.
     - negm_step at every corner, narrow_q_mismatch
     - yes
   * - 22
     - The pair array's two sides had centroids 0.35 µm apart (uneven row
       pitch), no dummy rows and no guard ring.
     - low
     - The same tracks on every pair row (8.5 µm pitch), a dummy row above
       and below, a vss tap ring. Slices 1 to 4 share the array's centre, and
       the sides differ by 0.27 µm, all from slice 0's single unit.
     - negm_step, narrow_q_mismatch
     - yes
   * - 23
     - Single via2 cuts at the negm bus junctions carried 368 µA, 77% of
       their rating at 90 °C.
     - low
     - Two cuts or more at every via, so the slice 4 junction runs at 38%.
     - read in the layout script
     - yes
   * - 24
     - model_cal_code compared the pole onset less two with the transistor
       sweep, while limqa_cal decides on det at the end of each trial. A
       barely stable code still rings above threshold and the search holds
       one lower (21 of 317 logic-bench cases, Q down to 44.9).
     - medium
     - The model's held code comes from the trial model of limqa_cal. The
       logic bench prints the early holds and their lowest Q. That Q is 45.4,
       more than 10% above 40, so the trial is unchanged.
     - model_cal_code (stretch), logic bench figures early_holds and
       early_hold_min_q
     - yes
   * - 25
     - The model's rest term absorbed the buffer's −12 µS, because the
       buffer fixture ran with open outputs, and the board's match and coil
       resistance were typed into the model.
     - low
     - The buffer fixture drives the mixer as the core does, the coil and
       match come from their decks, and the detector's input has a term of
       its own.
     - own rows model_gnet and model_rest (3 µS each)
     - yes
   * - 26
     - scipy was named as a model package and imported nowhere.
     - low
     - brentq for the ring limit, the tank amplitude and the compression
       point, and a PCHIP interpolant for the compression curve.
     - pytest of the model
     - yes
   * - 27
     - The logic bench never reset mid-trial, never started or changed mode
       on the decision cycle or in the auto-zero cycles, and did not check
       error and code during a calibration.
     - low
     - 23 more cases, and code and error checked on every cycle of a
       calibration.
     - logic_bench (340 cases)
     - yes
   * - 28
     - ``make datasheet`` in a fresh clone stopped with "values.csv is
       missing", and its first two rows read as one row printed twice.
     - low
     - It now says to run ``make signoff`` first, and the two whole-circuit
       rows say which holds at tt alone and which at every corner.
     - make datasheet in a fresh clone
     - yes

Review of the plan for the other four blocks
--------------------------------------------

Before the gain stage, buffer, detector and bias were drawn, the plan's
sections on budgets, CI time and layout and the new locked rows were read
again, and four more cases were found. Row 29 is the last case of the drawn
block review above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 29
     - signoff noted the gain stage, buffer, detector and bias as simulated
       from their SPICE netlists, and every row of limqa read "met on the
       schematic", so the specification's extracted transistors rested on
       two drawn blocks of six and on estimated wires.
     - medium
     - Every block drawn in Magic Tcl, one script a block, each with its
       own configuration and row, and every block's layout key in
       signoff/limqa.toml.
     - gain_gm_over_id, buffer_gain, detector_threshold and bias_error in
       their own configurations, and every row of limqa on the drawn core
       (CI run of 6424e04)
     - yes
   * - 30
     - The long benches already cost about 157 CPU-minutes and the slowest
       CI run took 27.7 minutes before four more extracted blocks, the
       bank's resistance and four more configurations came in.
     - high
     - A narrow and a system run at ss on the drawn core are timed before a
       whole CI run, and their cost is cut when the sum passes 25 minutes.
       The block configurations run alongside limqa's long benches, and
       resistance is extracted only where it sets a figure. The gain
       stage's and buffer's RF nets reach the long benches as one effective
       series resistor each, and parallel fingers as one instance. The
       first timed pair took 28.3 minutes, so the system bench now leaves
       reset 0.5 µs after the supply ramp and reads its tone windows
       sooner, and the kick is recorded for 1.05 µs.
     - the timed runs (narrow and system at ss, 10.9 and 10.9 minutes run
       together, the system run stopping after its NARROW gain window) and
       the CI time in the README. CI took 34.8 minutes, over the 30-minute
       aim, which stays on the pending list.
     - yes
   * - 31
     - limqa_core kept only capacitance for the tank route. Series
       resistance in the LC loop costs about 41 µS an ohm, so 200 µm of
       2 µm metal 4 a side (4.7 Ω) would cost some 390 µS, and no row would
       see it because the calibration absorbs it.
     - high
     - The floorplan puts the coil's pins on the bank's tank landings and
       runs a 20 µm spine on metal 5 over metal 4 to the other blocks,
       0.21 Ω a side to the farthest. limqa_core carries the route
       (0.01 Ω) and the spine (0.16 Ω) as series resistors with their
       capacitance, each bank tank port is labelled once, where the route
       lands, and the model adds the route to the coil's resistance.
     - the LIMQA floorplan note, WIDE bw and nf, the narrow rows, the
       model's rest term (CI run of 6424e04)
     - yes
   * - 32
     - The detector's preamplifier already lost 0.8 to 1.8 dB at 915 MHz,
       and 10 fF more on each output node would raise the ss threshold from
       11.8 to 16.1 mV and the worst tt mismatch sample to 17.9 mV, at the
       18 mV ring that the hold-high rows read.
     - medium
     - At most 3 fF of wiring on each preamplifier output, the detector bench
       prints the preamplifier's gain at 915 MHz and 100 MHz, and the
       threshold capacitor is re-trimmed on the extraction.
     - detector_threshold on the drawn detector, detector_hold_high_mismatch
       (CI run of 6424e04). The wiring is 5.0 to 5.5 fF a node, which stays open on
       the pending list, and the re-trim holds the threshold at 11.3 to
       13.1 mV over the corners.
     - yes
   * - 33
     - gain_gm_over_id was read through device probes, which an extracted
       netlist renumbers, and a common-centroid pair with dummies is several
       devices. The figure hardly moves with a layout slip.
     - low
     - gm/ID measured at the pins, from the low-frequency transconductance
       and each side's supply current. The new layout fault leaves a bias
       mirror finger out and is caught by LVS.
     - gain_gm_over_id on the extraction with resistance, the bias block's
       layout fault (CI run of 6424e04)
     - yes

Review of the redrawn bank
--------------------------

After the bank was redrawn for its loss, CI was repeated in a fresh clone,
cases outside CI were run with the bank's resistance in the narrow bench (ss,
ff, two crossings, a coil Q of 20 and further mismatch seeds), and the slow
calibration transients with the bank's resistance were traced with ``rusage``.
The review's cases on centre-frequency tracking belong to that later work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 34
     - With the bank's resistance in (lighter copy), the ss calibration
       transient at capacitor code 1 spent 8 minutes on 0.3 to 0.6 µs. The
       step stayed at 27 ps, but Newton took about 19 iterations a point
       instead of 2.8, and the ff run at code 14 did the same from its start.
       The limqa benches had gone back to the capacitance-only bank for that.
     - high
     - ``.option klu pivrel=0.1`` in every AC and transient run of the core,
       and the bank's lighter copy with its resistance in every limqa bench.
       The samples of the narrow bench stop after Q, and the kick and the
       system bench's tone phases are shorter, to pay for the resistance.
     - the timed narrow and system runs at ss (2.76 iterations a point,
       13.9 and 14.9 minutes), ``rusage`` in the calibration and system logs,
       the CI time in the README
     - yes
   * - 35
     - The README's results table still held the figures of an older run on
       the first bank, while CI on the redrawn bank gave a centre error of
       0.451% at ss (0.252% in the table) and bank reaches of 0.48% at ss and
       0.40% at ff. At ss 915 MHz falls midway between codes 0 and 1, so
       fc_error held by 0.05%.
     - medium
     - The README table and the datasheet come from one CI run of the
       committed circuit, with the bank's resistance in (dfd2466). There the
       centre error at ss is 0.346% at code 1 and 0.611% at code 0, so the
       margin is 0.15%. A finer bank step is planned after the tracking.
     - README table, fc_error
     - yes

Review of the centre-frequency tracking
---------------------------------------

The tracking plan was read against the drawn core before limqa_cal's capacitor
search, the detector's compare mode and the bank-step bench were built, and
each case below names the bench or run that covers it. Figures are from
``signoff sim`` runs of the extracted core on the commits named, and the CI
figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run exists
   * - 36
     - A capacitor-trial burst of 2 mV at the source puts 65 to 90 mV on the
       tank at tail code 2, beyond the preamplifier's linear range, so the
       best code and its neighbours differ by about 2% and the search can end
       0.9 to 1.4% off.
     - high
     - The fine trials take a continuous 0.7 mV from the source (20 to 26 mV
       on the tank at the best code) and the coarse trials 1 mV in WIDE
       (18 to 20 mV), both inside the preamplifier's 26 to 39 mV. The first
       fine level, 0.35 mV (about 12 mV), was doubled because the comparator's
       residual swamped the fine steps at ff (LIMQA design notes, section
       Whole circuit).
     - the system bench's track_tank_mv and track_coarse_tank_mv at every
       corner
     - yes
   * - 37
     - At ss the first coarse pair differs by 0.12 mV at rect at the enhanced
       level, near the sampled noise and under the az injection bound, and a
       wrong first call ends 6% off.
     - high
     - Coarse trials in WIDE at about 20 mV with windows that share two codes
       (16, 9, 6, 4), first pair 5 and 10. Compare mode drives the threshold
       capacitor from a NOR of az_b and cmp, with dummies on the az switches.
       The coarse trials were right at every corner (commit b3b1eca), with
       6.6 and 12.4 mV on the first pair at ff. The compare residual on the
       extraction is still -955, +204 and -1424 µV at rect at tt, ss and ff,
       with 176 to 243 µV rms of sampled noise, far above a fifth of the fine
       step (10 to 20 µV), and is on the pending list.
     - the detector bench's compare rows (on the pending list), the logic
       bench's search cases at the required residual, the system bench's
       searched codes
     - yes
   * - 38
     - One cycle on each code is too short for the bank step's ring, the
       switch nodes' settling and det's lag.
     - high
     - Three cycles on each code and eight-cycle trials. The bank-step bench
       then showed the old bank's switch nodes creeping for microseconds after
       a bit turned off (centre 1000 to 2200 ppm off at the read), so the off
       level now comes from an LVT follower and the bias resistors scale with
       the bit. The worst envelope settle is 101 ns at ss and 67 ns at ff, and
       the centre is at most 39 ppm off at the read.
     - the bank-step bench's rows at ss and ff
     - yes
   * - 39
     - Q at tail code 2 spans 27 to 80 over the plan's windows, and an onset of
       1 or 2 leaves the tank ringing through the search.
     - medium
     - A threshold-mode ring check at tail code 2 ends the calibration with
       error set and restores cap_in.
     - the logic bench's onset_1 and onset_2 cases with track high
     - yes
   * - 40
     - Five trials with overlap cannot finish, and the search adds time to the
       timed runs.
     - medium
     - Six trials (three coarse, the ring check, two fine), 4.8 µs, and a
       calibration of 12.2 µs with track high. Only the system bench runs the
       search. Its tone phases are 250 ns shorter, but the timed ss pair took
       14.5 and 23.7 minutes, over the 25 minutes planned, and the CI time is
       on the pending list.
     - the timed narrow and system runs at ss, the CI time in the README
     - yes
   * - 41
     - At ss, 915 MHz falls midway between codes 0 and 1, so fc_error holds by
       a few hundredths of a percent.
     - medium
     - The system bench prints the best code's centre error beside the
       searched one (best_fc_error_pct). On the drawn core with the redrawn
       bank the ss centre sits 0.161% off at code 1 and 0.803% at code 0, so
       the margin is now 0.34%. A finer bank step remains the next piece of
       work.
     - the system bench's best_fc_error_pct, the narrow bench's fc_error
     - yes
   * - 42
     - At ff with the passives high the drawn detector's threshold from rest
       read 23.3 mV and the bank's 7 to 8 step 2.02%.
     - medium
     - Low bits' MIMs at 4.78 µm (1.95%). A sense rest switch is left out
       and pending.
     - crossing corners in limqa_detector and limqa_capbank
     - yes
