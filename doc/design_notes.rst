LIMQA design notes
==================

Each entry is a failure met while building the core, with its cause and the
fix that went in. Block figures come from the block testbenches under
``benches/blocks`` run with ``tools/blocksim``, and core figures from ``make
sim``, ``signoff sim`` or the bench scripts. Entries up to the first core
calibration are on the schematic. From the drawing of limqa_negm and
limqa_capbank on, a figure says whether it comes from their extraction, and
from the drawing of the other four blocks on every core figure is on the
extracted core.

Gain stage
----------

Gain current 289 µA instead of 330 µA, and supply dependent
   At L = 0.15 µm the input pair's current moved by about 93% per volt of
   drain voltage, and the replica diode sat at another drain voltage than the
   pair. The pair, replica and cascode-gate sink went to L = 0.25 µm (about
   35% per volt), and the cascode-gate drop was set so the pair's drain sits
   near the replica's. The current now stays within 322 to 341 µA over the
   corners and both crossings.

Cascode gate 0.47 V below vdd instead of about 0.3 V
   The short sink device drew about 16 µA at its high drain voltage. It was
   resized at L = 0.25 µm with a 19 kΩ resistor, which gives 0.23 V at tt.

Noise figure above the plan's estimate
   The WIDE noise figure is 4.7 dB at tt on the core, against the 2.7 dB the
   plan estimated. The kit's noise model gives the input pair a channel-noise
   factor of about 1.8, where the plan took 1. A longer pair (L = 0.35 µm)
   reached only 4.5 dB and doubled the gate capacitance, so L = 0.25 µm was
   kept. The limit is 7 dB.

Drawn input pair could not be built from shared-drain pairs
   Two fingers that share a drain strip must belong to the same side, so a
   side of 33 fingers cannot be built from such pairs alone. The pair was
   re-split into 32 fingers of 3.3 µm at the same total width, and the
   replica stays a 33rd of a side.

Drawn pair 14 µA below the schematic
   In the first extraction each input side drew 322 µA against 336 µA in
   the schematic. The pair's sources returned to vss through the guard
   ring's metal 1 and sat 2 mV above the replica's source. A centre metal 3
   strap now ties both rows' source bands to the vss port, the offset fell
   to 0.4 mV and the sides draw 333 µA at tt in the gain stage's bench on
   its extraction with resistance. The same bench gave gm/ID 17.26 at tt in
   the CI run of 6424e04.

Input gate resistance of 26 Ω a side
   Each input finger was contacted at one end only, which raised the WIDE
   noise figure. Poly straps now join each unit's gates at both ends, and
   the extracted resistance from the input pin to the 32 gates is 14.5 Ω a
   side. The WIDE noise figure on the extracted core is 4.87 dB at tt in
   the CI run of 6424e04.

Buffer and bias
---------------

Buffer gain −2.52 dB at ss, 85 °C, 1.62 V
   The followers were widened from 16 to 20 µm, which gives −2.38 dB at that
   crossing with Cgs still near 12 fF.

Buffer output DC outside 0.7 to 1.1 V
   The follower gate sits at vdd, so the output DC moves 0.48 V over the
   corners (0.68 V at ss, 1.16 V at ff), which cannot fit a 0.4 V window. The
   centre is right (0.92 V at tt). An AC-coupled follower gate would fix it at
   the cost of more tank loading, and is left for the mixer interface to
   decide.

Bias outputs 5.7% low at ss
   The PMOS diode needs 1.27 V at ss and −40 °C, which left the turn-around
   device and the outputs at other drain voltages than their diodes. Wider
   PMOS devices and L = 8 µm on the NMOS reference and turn-around bring the
   worst error to 2.1%.

Follower gate resistance of 174 Ω
   The generator contacts each 4 µm follower finger at one end, which gave
   174 Ω from the tank pad to the gates. Poly bars along both ends of the
   fingers bring it to 105 Ω at 0.017 dB of gain (−2.23 dB at tt on the
   extraction with resistance in the CI run of 6424e04). Ten 2 µm fingers
   gave 55 Ω but lost 0.15 dB.

Buffer tail centroids 0.26 µm apart
   With 25 units a side, no three-row pattern symmetric about the diode puts
   both tails' centroids on it. The outer rows now match and the middle row
   is balanced about the diode, so both centroids sit on it exactly.

Negative-gm cell
----------------

Unit tail current 24.45 µA instead of 23 µA
   The unit tail sits at a higher drain voltage than the reference diode. The
   tail width went from 4.6 to 4.35 µm, giving 23.35 µA and a step of
   57.4 µS at tt.

Slice tails at 2.11 V during high-code trials
   In the system bench at ff a unit's common source rode up with the tank's
   peak (about 0.7 V a side above vdd) while the tail's source sat at vss,
   so the tail saw 2.11 V drain-source. A first cascode with the enable
   switch still under the tail reached 2.15 V, because the node between
   tail and switch was kicked below ground when the switch opened, and the
   switch's gate, driven to vdd against vss, passed 1.98 V with any ripple on
   its pin. The slice now has one cascode with its gate on vdd, then the
   switch, then the unit tails with their sources on vss. The cascode holds
   the tails below vdd minus its Vgs and sits in triode at DC, so it costs no
   headroom at ss. The diode's dummy switch went with the foot node, and the
   tail width went from 4.35 to 4.48 µm to restore 23 µA. The cell's worst
   device voltage in the stress testbench (±0.75 V a side, codes stepping
   15 to 16) is 1.66 V at ff and 1.58 V at ss.

First drawn array added 83 fF a side to the tank
   It had four tank tracks a row with tank_p beside tank_n. Rows that hold
   one side each, with one drain and one gate track on m3 nearest the
   devices, brought the extracted cell to 46 fF a side above the schematic.

Tail DAC reference 44 µm from its LSB, and an uneven pair array
   The first drawn cell put the reference diode in the bottom tail row and
   slice 0's only tail in the top row, and the top row's 368 µA returned
   down a 0.5 µm metal 3 vss bus, so its tails ran about 1.4% low. Slice 4
   filled the outer columns, the pair rows had a 8.5 µm pitch in one place
   and 7.8 µm elsewhere (0.35 µm between the sides' centroids), there were no
   dummies, and each bus junction was one via2. The two tail rows now sit
   together, point-symmetric about the diode in the centre place beside slice
   0, with every slice interleaved, and each row's vss has a 2 µm metal 2
   and metal 3 strap into a wide bus, which leaves every tail within about
   0.1 mV of the diode. Every pair row carries the same tracks at 8.5 µm,
   between a dummy row above and below inside a vss tap ring. Slices 1 to 4
   share the array's centre, and the sides differ by 0.27 µm, all from
   slice 0's single unit. Every via has two cuts or more, so the slice 4
   junction runs at 38% of its rating. The cell grew from 4683 to 6331 µm²,
   and its steps are 57.0 to 57.1 / 64.9 to 65.2 / 53.5 µS at tt / ss / ff
   (``signoff run signoff/limqa_negm.toml``).

Capacitor bank
--------------

Switch gate at vdd passed the stress limit
   An on switch had its gate at vdd and its nodes near 0 V, so tank ripple
   took Vgs to 1.985 V at ff. The drivers now run on a rail at 19/20 of vdd
   from a 1 MΩ res_high_po ladder, which gives 1.88 V of drive at ff and
   1.54 V at ss. The input buffers pull down to a ladder tap at vdd/20, since
   their NMOS otherwise saw exactly 1.98 V plus 70 µV of coupled ripple in the
   extraction.

Off level at 2/3 vdd with a small node parasitic
   Once the switch nodes carry little parasitic capacitance an off node
   swings with nearly the whole tank swing, and reached 2.07 V at ff. The off
   level moved to vdd/2, taken from the same ladder, which keeps the off
   nodes between 0.46 and 1.57 V extracted at ff under ±0.75 V a side. The
   level PMOS then sat in weak inversion at ss with its well on vdd, and the
   off nodes were still 0.1 V high 1 µs after the ramp. Its well now sits on
   the off level.

Drawn bank steps of 1.64 to 2.44% at ss
   Node lines of different bits ran side by side through a shared channel
   (3 to 12 fF of coupling), and neighbouring top plates coupled. Grounded
   shield lines between bits, node lines that drop straight onto bias
   resistors under the array, and vss strips on metal 4 between the top
   plates fixed it. Bit 3 then came out 4% heavy a unit, because the low bits
   carry more wiring a unit, so the switch widths went to 10, 11.3, 12.5 and
   15.7 µm for bits 0 to 3. The extracted steps are 1.62 to 1.67% at tt, 1.92
   to 1.95% at ss and 1.36 to 1.45% at ff (``signoff run
   signoff/limqa_capbank.toml``). The schematic alone lacks about 6 to 9 fF of
   node wiring a unit and reads 1.55 to 2.14% at ss, so only the extraction
   meets the bank's row.

Bank loss rose with the segmented bias resistors
   Each switch node still sees 300 kΩ, now as six 53.5 µm segments so that
   the lumped end capacitance of one long bar does not land on the node. The
   segments show the poly's distributed RC, and the bank's loss at tt is
   11.4 µS at code 0 and 18.6 µS at code 15 on the extraction (4.3 and
   14.2 µS on the old schematic). The calibration absorbs it.

Extracted core landed at capacitor code 0 at tt
   The drawn bank adds about 100 fF of fixed tank capacitance, and the drawn
   negative-gm cell 46 fF a side. With the old fixed MIMs the narrow bench
   chose code 1 at tt, and at ss even code 0 sat 4.1% below 915 MHz. The
   fixed MIMs went from 14.26 to 13.36 µm and the core's estimated tank wire
   loads from 45 to 30 fF a side. On the extracted core code 0 then sits
   0.73% above 915 MHz at ss and code 15 0.57% below it at ff, with the best
   codes 1, 7 and 14 at ss, tt and ff (``benches/narrow.py``, auto, at each
   corner).

Bank steps not uniform (1.45% for the LSB, 1.90% at 7 to 8)
   The kit model lumps about 6 fF at each end of a bias resistor, and the low
   bits share that over fewer units. The low bits got narrower switches, and
   the steps now sit at 1.610 to 1.624% at tt.

Tank 1.4% high at code 7 once the core was wired
   The fixed MIM had been sized for 0.25 pF a side of other load, and the
   blocks and wiring add less. The fixed MIMs went from 14.02 to 14.26 µm a
   side, which puts the best NARROW code at 7 with 0.003% error at tt
   (``benches/narrow.py --corner tt --code 3``).

On-switch Vgs 1.985 V at ff and 1.98 V
   The gate sits at vdd and the switch node ripples by about 5 mV under full
   tank swing. The drivers later moved to a rail below vdd (below).

No spare tuning range at ss and ff
   In the CI run the best capacitor code is 0 at ss (0.44% off 915 MHz) and 15
   at ff (0.25% off), so the bank has no code to spare at either end of the
   MIM spread. The fc_error row was met, but the extracted core must not add
   more spread. The bank was re-centred on the extraction (below).

Bank loss hidden by the capacitance-only extraction
   With its resistance extracted, the first drawn bank lost 50 µS at code 0
   and 149 µS at code 15 at tt, against 15 and 16 µS from the capacitance
   extraction every bench had used and 258 µS for the coil itself. By net,
   37 to 55 µS sat on the tank nets and 76 µS on the switch nodes at code
   15. Three things caused it. The switch contacts covered 45% of each strip
   at opposite ends, both tank pins sat at the west end of 115 µm of 2 µm
   metal 4, and each fixed MIM fed its bottom plate through a 0.48 µm strap.
   Full contacts alone only brought code 15 to 130 µS. We redrew the bank
   as follows:

   - every switch is two devices of half the width, contacted over the
     whole strip, with two cuts at every via of the plate-to-switch stack;
   - each fixed MIM is turned so that its plate and its bottom-plate strip
     meet their buses over the full 13 µm;
   - the tank buses are 3.8 µm of metal 4 under 8.6 µm of metal 5, labelled
     once at the middle of the bank.

   The extraction with resistance now gives 15.1 to 32.7 µS at tt, 17.6 to
   42.7 µS at ss and 13.0 to 26.3 µS at ff over codes 0 to 15 (``signoff sim
   signoff/limqa_capbank.toml capbank``). The limqa_capbank and limqa
   configurations both extract the bank with resistance.

Long switch fingers extract with a diffusion ladder
   Magic's resistance extraction puts a transistor's source or drain terminal
   at one point. Where the licon and mcon arrays along a strip fall out of
   step, it models the diffusion as a ladder along the finger to that point,
   which comes to about 96 Ω whatever the width. Where the arrays are in step
   it lumps the contacts (16 Ω at 7.85 µm, 22 Ω at 5.25 µm). On single devices
   the ladder appeared at 5.0, 5.5, 5.65, 6.25, 7.0, 7.5, 9.0 and 12.5 µm and
   beyond, and not at 4.0, 4.5, 5.25, 5.75, 6.0, 6.5, 7.85 and 8.5 µm. The
   half-switches are therefore 5.25, 5.75, 6.5 and 7.85 µm, and the bits'
   switches 10.5, 11.5, 13 and 15.7 µm. The ladder is the extractor's, since
   a real finger takes its channel current along its whole width, but the
   aligned widths cost nothing.

Extracted bank re-trimmed after the redraw
   The redrawn bank had 21 fF more at code 0 and a 0.5% smaller range, and
   code 0 sat 0.31% below 915 MHz at ss with the held code. The fixed MIMs
   went from 13.36 to 13.22 µm. With the AC at a tail code near the held one,
   code 0 then sits 0.49% above 915 MHz at ss and code 15 0.44% below it at
   ff.

Drawn core's tank 2.6% low
   With every block drawn and the spine's estimated capacitance, the WIDE
   bench's centre of capacitor code 0 (``signoff sim`` at tt on the
   extracted core) at tt fell from 969.1 to 944.3 MHz, which left
   code 0 below 915 MHz at ss. Most of it is the gain stage's tank wiring
   (13 fF between the tank buses and 14 fF a side to the cascode sources) and
   the spine (76 fF a side). The bank's fixed MIMs went from 13.22 to
   12.76 µm, which puts code 0 at 967.9 MHz at tt, 0.13% under the old
   centre, midway between the ss and ff reach margins of the previous
   extraction.

Bank step took microseconds to settle under a running source
   A capacitor trial reads the tank about 200 ns after the bank steps. The
   bank-step bench (``signoff sim signoff/limqa.toml bankstep`` at ss and ff,
   extracted core) found the envelope of a 7 to 8 or 6 to 9 step still 2 to 6%
   off at 600 ns at ss, and the tank's centre 1000 to 2200 ppm off at the
   read. A bit that turns off kicks its switch nodes to about −0.2 V with
   its channel charge, and they then crept toward vdd/2 through 300 kΩ from
   the middle of the 1 MΩ ladder. That tap collapsed from 0.99 to 0.50 V at
   ff when bits turned off, and at ss and −40 °C the level PMOS sat in weak
   inversion. The off level now comes from an LVT NMOS follower on about
   4 µA, whose gate sits on a replica string so that the level tracks vdd/2,
   the level PMOS is an 8 µm LVT device, and the nodes' resistors scale with
   the bit (250, 150, 100 and 50 kΩ), so every bit settles at about the same
   rate. We tried the scaled resistors alone first, which changed nothing,
   because the tap and the level PMOS were the bottleneck. The worst settle is
   now 101 ns at ss and 67 ns at ff, and the centre is at most 39 ppm off at
   the read. Code 0's loss rose by about 4 µS at every corner (20.6 µS at
   ss), and the worst code is still 15 at 41.9 µS, where every bit is on. The
   bank draws 5.5 to 9 µA instead of 1.4 µA.

Bank step 2.02% at ff with the passives high
   The step from code 7 to 8 sat 2 to 7% above the others at every corner,
   and at ff with the passives high it read 2.02% of 1.12 pF against 2.0%
   (the others 1.86 to 1.91%, ``signoff sim signoff/limqa_capbank.toml
   capbank``). Bit 3's MIMs at 4.76 µm brought it to 1.94%, but they moved
   codes 8 to 15 up by about 0.03%, and at ff the system bench's searched
   code 13 went from 0.558 to 0.589% off and its extra error from 0.452 to
   0.515 points, so that trim was left out. The low bits' MIMs went to
   4.78 µm instead, which moves the codes that use them down. In ``make
   signoff`` on commit 676d4dd the steps are 1.54 to 1.59% at tt, 1.82 to
   1.88% at ss, 1.29 to 1.35% at ff and 1.87 to 1.95% at ff with the passives
   high, the loss is at most 44.5 µS, code 15 sits 0.75% below 915 MHz at ff
   and code 0 0.80% above it at ss, and the system bench's searched code 13
   at ff sits 0.536% off with 0.406 points of extra error.

Detector
--------

Preamplifier gain spread of 12.4 to 20.4 dB over the corners
   With a fixed 10 µA bias, gm and the poly load resistors drift in opposite
   directions. The detector now biases itself from a beta multiplier on the
   same poly, which brings the spread to 15.9 to 18.6 dB. ibias at first only
   started the loop (it now biases the comparator, see below).

Threshold 25 mV at tt
   The input coupling capacitor was enlarged (20 to 32 µm) and the threshold
   capacitor reduced (2 to 1.5 µm).

det fell 920 ns after a decay at ss
   Inverters held at their trip point run in deep subthreshold at 1.62 V and
   −40 °C. The first two comparator stages got current-source loads, and the
   fall is now 216 ns.

Trial 1 read code 16 as stable in the first core calibration
   The first calibration at tt held code 15 with the tank oscillating at code
   16 and above. When det_en rose, the rectifier's tail switched on and
   stepped rect down by about 0.6 V, which the 2.1 pF coupling capacitor
   carried onto the comparator input. The 6 µA first stage could not slew it
   back within the two auto-zero cycles, so the comparator came out of
   auto-zero far below its trip point and det stayed low through trial 1.
   The preamplifier and rectifier now stay biased in every mode (det_en gates
   only the comparator), and the comparator's first two stages run at 24 µA.
   The detector bench now enables det_en and az together for exactly two
   cycles, as a calibration does, where it used to auto-zero for 400 ns from
   power-up and hid the fault.

Auto-zero switch off at ss, 1.62 V
   With the comparator's trip point near 0.67 V, the NMOS auto-zero switch
   sees less than its body-affected threshold at ss and −40 °C, and the
   threshold read 26.7 mV. A PMOS in parallel, with its well tied to the
   comparator side so it has no body effect, keeps the switch on. The
   threshold read 10.2, 9.8 and 11.9 mV at tt, ss and ff on the detector
   bench (``tools/blocksim CORNER benches/detector.sp``). That well later
   proved to bleed the held charge, see below.

Beta multiplier stuck near zero current on a supply ramp
   The system bench starts from a supply ramp, and there the detector's bias
   loop crept up for microseconds instead of starting, so det stayed low and
   the calibration held code 27 with the tank oscillating. The start-up device
   took its gate from the reference diode and its source from nbias, so its
   drive fell away as soon as nbias moved. It was replaced by a weak pull-up
   and an NMOS on nbias that hold a kick node high until the loop runs, and a
   kick device that then pulls on the PMOS mirror. The loop now runs 0.5 µs
   after a 0.5 µs ramp at every corner, with the kick device under 1 nA
   afterwards (``benches/blocks/detector_startup.sp``). The start-up bench
   (``benches/startup.sp``) now feeds the reference through a PMOS mirror on
   the ramping supply, and the loop reaches 90% of its final current 0.36 to
   0.47 µs into the ramp, before the ramp ends, at every corner.

Detector current above its budget at ff
   The detector drew 304, 243 and 378 µA at tt, ss and ff with det_en high
   (detector bench, ``idd_ua``), because the beta multiplier raises every
   current at ff and the comparator's first stages had gone to 24 µA. The
   preamplifier tails went from eight to five units, with the input devices
   at W = 6.25 µm and 7.3 kΩ loads to keep the density and the 0.22 V drop,
   and the comparator's load stages now run from the 10 µA reference through
   ibias (20 µA each, flat over corners). It draws 204, 152 and 261 µA now.

Held auto-zero charge bled while det was high
   The auto-zero PMOS had its well on amp1 to avoid body effect. With det
   high amp1 falls to about 0.05 V, the switch's junction on the 2.1 pF sense
   node is forward-biased into that well, and sense drooped 20 to 60 mV/µs.
   On the new detector bench case (36 mV burst, then a ring held at 18 mV)
   det toggled through the ring and was low at the decision time at tt and
   ff. The well (azwell) now follows amp1 through a small NMOS only while az
   is high and is pulled to vdd by a PMOS for the hold, so no junction on
   sense can be forward-biased. The drift over a wait is under 10 µV, and the
   ss threshold stayed at 9.8 mV with that fix alone, well short of the
   26.7 mV that a well tied to vdd gave.

Threshold spread of 9.5 to 15.9 mV over mismatch after the current cut
   The preamplifier's offset reached 0.2 V at its output, which made the
   rectifier one-sided and halved its output, and the bias loop current
   spread by about ±13%. The rectifier gates are now AC-coupled (100 fF) and
   biased from vgate, and the loop and mirror devices have twice the area.
   The spread at tt is 10.9 to 13.8 mV over the eight samples. With the units
   at L = 1 µm nbias fell about 35 mV and the start-up pull-down lost to the
   weak pull-up, leaving the kick device feeding 1 to 3 µA into pbias. The
   pull-down (xmsd) is now a whole unit, and the kick device carries under
   6 pA once the loop runs.

Drawn detector threshold 17 to 20 mV with the schematic's capacitors
   On the first extraction the preamplifier lost about 3 dB at 915 MHz
   against its schematic (14.3 against 17.3 dB at tt), the threshold rose to
   17.2 mV at tt and 19.7 mV at ss, and hold_high failed. The gate and rin
   nets first ran the length of the bus channel behind their coupling
   capacitors, which alone took the gain to 11.7 dB. The 100 kΩ resistors now
   sit beside the preamplifier and rectifier, so those nets stay local.
   The threshold was then re-trimmed on the extraction, with xcc at 3.2 pF in
   four 20 µm units (the MIM generator stops at 30 µm) and xcth at 1.2 µm
   (3.6 fF, above the kit's 1 µm minimum, below the generator's default of
   2 µm, which silently drew the schematic's 1.5 µm as 2 µm). A larger xcc
   (4.8 to 8 pF) also lowered the threshold but broke the first auto-zero at
   ff, where sense and rect were still settling when az fell. The drawn
   threshold on the detector's own full extraction is 11.7, 13.1 and
   11.3 mV at tt, ss and ff in the CI run of 6424e04. In the same run
   limqa's detector bench, on the lighter copy, gave 11.5, 12.9 and 11.0 mV
   and 10.1 to 15.7 mV over the eight samples at tt, with both hold rows met
   at every corner and in every sample. A development run of the full
   extraction with the same seeds gave 11.0 to 12.5 mV over the samples;
   the lighter copy merges each pair's two halves into one instance with one
   mismatch draw of the same spread, so its samples are other draws.

Preamplifier outputs carry about 5 fF of wiring
   The plan allows 3 fF of wiring on each of out1 and out2. Half of it is in
   the pair devices' own metal (source and drain metal 1 beside the tail, and
   the drain and gate stubs), the rest in the tracks and loads. Contacts on
   the lower third of each finger, 0.2 µm tracks and interleaved loads took
   out1 from 6.0 to 5.0 and 5.5 fF, and out2 sits at 5.1 and 5.3 fF beside
   the 5 fF fringe of its own coupling MIM. The threshold re-trim absorbs the
   lost gain, so no row is missed, and the limit stays open on the pending
   list. A tighter pair cell, with the drains and the next stage's gates in
   line and the loads between the halves, is the next step.

Compare mode trips at equal envelopes only after injection is cancelled
   Compare mode drives xcth from a NOR of az_b and cmp, so with cmp high the
   falling az edge leaves sense alone. On the schematic at tt the switches'
   own injection then put +416 µV on sense, and det rose at once for equal
   envelopes. An NMOS dummy of half the switch and a PMOS dummy with its own
   mirrored well (at vrep during the hold) brought it to +126, +7 and
   +163 µV at tt, ss and ff, and a 1.2 µm PMOS dummy to about ±55 µV. A
   full-size PMOS dummy with the NMOS opening last after a delay gave +15,
   −145 and +4 µV, but ss always lagged tt by 90 to 150 µV, so the half-size
   pair stayed. The first stage got its own load diode on vcomp, because the
   second stage's swing kicked the shared pcomp through its gate-drain
   capacitance and moved the first stage by several hundred µV, and the
   switch became an LVT device so that its 43 kΩ at ss and −40 °C does not
   slow the first auto-zero (hold_high failed at ss without it).

Compare residual ten times what the fine trials need
   The fine trials must tell a 1.5% envelope step at 12 mV, which moves rect
   by 44 to 99 µV on the extraction (limqa's detector bench at tt, ss and ff
   on commit b3b1eca, ``signoff sim``), so a fifth is about 10 to 20 µV. On
   the extraction the injection is −955, +204 and −1424 µV at tt, ss and ff,
   because Magic gives the PMOS dummy's source the whole p-diffusion of the
   sense net (about 2.3 times the drawn junction) and the wiring from sense
   to the switch controls adds 0.2 to 0.6 fF each. The sampled noise of sense
   against rect from .noise is 176 to 243 µV rms, of which kT/C is only
   46 µV. The rest comes from the bias networks (the beta multiplier's diode
   22% of the variance, the first stage's load mirror 18%, the gate bias
   diode 10%). The same runs decide the WIDE pair (7.5 and 5 mV, 276 to
   581 µV at rect) right both ways at tt and ss but not at ff, and the 1.5%
   step only one way at every corner, so compare_wrong is 2, 2 and 3. The
   rows are on the pending list. Cancelling by matching rather than trimming
   (a differential first stage with a matched reference switch) and quieter
   bias networks are the next steps.

Threshold 23 mV from rest at ff with the passives high
   With det_en low the comparator's first stage is off, and sense floats to
   about 0.35 V by leakage, 0.3 V below its trip point at ff. The first
   auto-zero of a calibration pulls it up and, through the 3.2 pF of xcc,
   lifts rect by about 0.2 V, which the rectifier's one-unit tail takes
   longer than the two auto-zero cycles to pull back. When az falls, sense is
   still about 3 mV short of its trip point and rect is still falling, so
   the comparator needs about 6 mV of rect rise. On the drawn detector at ff
   with the passives high the threshold from rest reads 23.3 mV, and the
   18 mV ring of the first trial reads low, against 16.2 mV after a later
   auto-zero (``signoff sim signoff/limqa_detector.toml detector``). The
   detector bench used to measure only after its third auto-zero and missed
   it. It now also measures the threshold from rest, and limqa_detector.toml
   runs it at ff with the passives high and at ss, 1.62 V and 85 °C (17.7 mV
   from rest there).

   A small NMOS that holds sense at vrep while det_en is low mends it. The
   first auto-zero then starts 10 to 55 mV from the trip point, and the
   threshold from rest reads 16.7 mV at ff with the passives high with both
   hold rows met. Compare mode, though, moved with every placement we drew,
   and each worsened one of its listed figures (limqa's detector bench, the
   samples on the old extraction's mismatch draws with the new device
   last):

   - at the end of the comparator's NMOS row, source toward the sense dummy,
     the residual at ss rose from 495 to 550 µV;
   - turned, so that its sense end meets the dummy, the residual at ss fell
     to 430 µV, but its gate track beside az_b added 2.2 fF to az_b, the
     injection grew by 4% at tt and ff, and two samples went from 2 to 3
     wrong decisions and one from 0 to 1;
   - with the gate track at the top of the row, or beside ibias, the
     decisions held, but at ss the first stage no longer crossed its
     auto-zeroed level in the compare ramp, so the residual could not be
     measured (at maximum steps of 26, 27 and 28 ps);
   - in a row of its own under the comparator, the residual at ss was 558 to
     573 µV over steps of 26 to 28 ps, against 484 to 519 µV for the drawn
     detector.

   The switch alone, added as the last device of the old extraction, changed
   no decision on the same draws, so the wiring around the az switches is
   what moves them. The rest switch is therefore left out, and the threshold
   and hold rows at ff with the passives high are on the pending list. It
   will be tried again with the matched compare stage that the residual
   needs.

Calibration logic
-----------------

Icarus crashed on a function returning from inside a case statement
   The function now assigns its result to its own name. Icarus also refuses
   output or array ports on functions, so the reference search in the
   testbench uses module variables.


Whole circuit
-------------

Searched bank code two codes low at ff
   With the search in the system bench (``signoff sim`` at tt, ss and ff on
   commit b3b1eca, fine trials at 0.35 mV from the source), tt and ss ended on
   the best code (6 and 1, centre errors 0.394% and 0.161%), but ff ended on
   code 12 instead of 14, 1.25% off 915 MHz. The coarse trials were right.
   The first fine trial met a tie (10.11 and 10.10 mV on codes 13 and 14),
   and the second took code 12 at 8.25 mV over code 13 at 10.08 mV, because
   at ff the comparator's compare residual is about +1.4 mV at rect while a
   22% envelope step at 10 mV moves rect by only about 0.6 mV. The fine trials
   now take 0.7 mV from the source, 20 to 26 mV on the tank at the best code,
   which is still inside the preamplifier's linear range and moves rect four
   times as far for the same envelope ratio. The logic bench's model takes
   the same level (residual bound 48 µV, a fifth of a 1.5% step there).
   With it (commit e3ec7d3) tt and ss still end on the best code and ff on
   code 13, 0.558% off against 0.106% at code 14. At tail code 2 codes 13
   and 14 now give 20.21 and 20.19 mV, a tie that no comparator could split,
   because the largest envelope under the source sits about half a code
   below the held code's centre at ff (the tail code's capacitance and the
   slope of the match both move it). The tracking rows stay on the pending
   list at ff. Running the fine trials nearer the held code, or correcting
   the searched code by the model's offset, is the next step.

Calibration one code high in a mismatch sample
   The first mismatch run at tt (sample 1) calibrated one code above the
   onset that the AC poles give, so code_margin read 1. The bench burst had
   been set at 20 mV from the source, which leaves about 0.97 V differential
   on a near-onset tank (measured at code 4 after a 60 ns burst). At that level
   the slices compress, so a code just past the onset rang down to the
   small-signal level and was read as stable. The burst is now 0.8 mV, which
   leaves about 40 mV, inside the slices' linear range and above the 12 mV
   threshold.

Device stress of 2.11 V at ff
   During trials at codes of 16 and above the tank oscillates at about 0.7 V
   peak a side (2.7 V peak to peak differential), and the tail devices of the
   enabled slices saw up to 2.11 V from drain to source (system bench at ff).
   Next in the list were the bank's gate drivers, level devices and switches
   at 1.995 V, because they swung rail to rail at a 1.98 V supply and 15 mV
   of coupled ripple passed the limit. The slice cascodes and the bank's
   lower drive rail (both above) fixed it. With limqa_negm and limqa_capbank
   extracted the largest device voltage during calibration is 1.90 V at ff
   (``signoff sim signoff/limqa.toml system --corner ff``). That is the third
   recorded attempt: the first core read 2.11 V, and the first cascode, with
   the enable switch still under the tail, read 2.15 V.

Crossings
---------

Each drawn block's own bench was run once at the crossings that the
specification's ranges allow, and at ss, 1.62 V and 85 °C, on the block's full
extraction (the bank, gain stage and buffer with their resistance), from
temporary copies of the blocks' configurations with the crossings added as
corners (``signoff sim``, blocks and benches as on commit 3d8342b). Every
block row holds at every crossing except the detector's at ff with the
passives high, where the threshold from rest reads 23.3 mV and the first
trial's 18 mV ring reads low (see Detector). limqa_detector.toml and
limqa_capbank.toml keep that crossing, and the detector ss at 85 °C, as
corners of their own, so CI runs them.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain gm/ID (1/V)
     - negm step (µS)
     - bank step (%)
     - bank loss, worst code (µS)
     - buffer gain (dB)
     - det threshold, from rest / after an auto-zero (mV)
     - det at 18 / 6 mV
     - det current (µA)
     - bias error, worst (%)
   * - ss, 1.98 V, −40 °C, passives high
     - 19.7
     - 66.9 to 67.1
     - 1.83 to 1.89
     - 37.9
     - −2.03
     - 13.9 / 14.3
     - high / low
     - 173
     - 0.45
   * - ff, 1.62 V, 85 °C, passives low
     - 15.5
     - 52.2
     - 1.28 to 1.34
     - 28.0
     - −2.45
     - 15.1 / 13.8
     - high / low
     - 258
     - 0.78
   * - ss, 1.62 V, −40 °C, passives low
     - 19.9
     - 64.9 to 65.1
     - 1.24 to 1.29
     - 24.9
     - −2.23
     - 13.0 / 12.5
     - high / low
     - 205
     - 2.20
   * - ff, 1.98 V, 85 °C, passives high
     - 15.4
     - 53.5
     - 1.87 to 1.95
     - 44.5
     - −2.27
     - **23.3** / 16.2
     - **low** / low
     - 211
     - 0.53
   * - tt, passives high
     - 17.3
     - 57.0 to 57.1
     - 1.85 to 1.90
     - 41.9
     - −2.23
     - 14.3 / 14.6
     - high / low
     - 189
     - 0.56
   * - tt, passives low
     - 17.2
     - 57.0 to 57.1
     - 1.26 to 1.31
     - 24.7
     - −2.23
     - 12.8 / 12.8
     - high / low
     - 247
     - 0.56
   * - ss, 1.62 V, 85 °C, passives typical
     - 15.2
     - 49.2 to 49.4
     - 1.51 to 1.57
     - 39.8
     - −2.60
     - 17.7 / 15.1
     - high / low
     - 228
     - 1.00

The core with its calibration was run at the crossings only before the gain
stage, buffer, detector and bias were drawn, with the bank's capacitance
extraction. No row missed there, and the calibration held the onset less two
at every crossing except ss at 1.98 V, where it held one code lower (Q 48.4).
Those runs were not repeated on the drawn core.

Benches
-------

Figures lost between runs of a code sweep
   ngspice keeps vectors in the plot of the analysis that made them, so a
   value set inside a loop vanished at the next analysis. The WIDE capacitor
   search keeps its best code in shell variables, and the block benches copy
   results into a plot of their own.

Stray figure lines
   A ``meas`` in a loop and ``.tran`` in batch mode print lines that look like
   figures. The block benches interpolate their own crossings and run their
   transients inside ``.control``. The WIDE capacitor search still prints
   f_low and f_high for each code, and no row reads them.

Bank resistance made the calibration transient ten times slower
   With the bank's extraction with resistance in place of the capacitance
   one, the first 300 ns of the ss calibration transient were still running
   after 260 s, against 23 s, with KLU. The extraction's via and strap segments of a few
   milliohms carry nodes of a few attofarads, and those stiff nodes slow
   every transient of the core. The long benches now take a lighter copy
   (``tools/reduce_extraction.py``, run by ``make pex``): resistors off the
   tank and switch nets shorted, capacitors under 0.1 fF left out, and the
   negative-gm cell's dummies, whose terminals all sit on vss, dropped. The
   same 300 ns then take 28 s, and the bank's loss at tt stays within 7% of
   the full extraction at every code (6.5% low at code 0, exact at code 15).
   The bank's own rows still read the full extraction.

KLU's default pivoting on the bank's resistors
   Even with the lighter copy, the ss and ff calibration transients and the
   ss system transient were still running after 25 minutes in the CI run of
   2f86b02, and the limqa benches went back to the bank's capacitance
   extraction for a while. The time step was not the cause. It stays at the
   27 ps maximum, but in some phases Newton took about 19 iterations a point
   instead of under 3, because KLU's default pivot threshold picks poor
   pivots among the bank's resistors (8.6 mΩ to 112 MΩ). Every AC and
   transient run of the core now sets ``.option klu pivrel=0.1``, and the
   limqa benches take the bank's lighter copy with its resistance. The ss
   calibration transient then takes 290,032 time points at 2.76 iterations
   a point in 563 s (``rusage all``, which the calibration and system decks
   now print), with 60% of it in device evaluation, and holds code 3 as
   before. Run together on an otherwise idle machine, the narrow bench at ss
   took 13.9 minutes and the system bench at ss 14.9 minutes, against about
   11 and 12 on the capacitance-only bank. To win the time back, the narrow bench's mismatch
   samples stop after Q, which is all their row reads, the kick is recorded
   for 1.2 µs instead of 2 µs (a ring that meets the 1 µs limit has fallen
   to 1% by then), and the system bench's tone settles for 400 ns in NARROW
   and 200 ns in WIDE (the envelope's time constant is 52 ns at Q of 150).
   The CI run of dfd2466 then took 29.9 minutes on 8 cores, and its runs
   add up to 206 minutes of one thread each. The timed ss calibration deck, run
   again with its tank, det and tail pins written out and read as the tank's
   peak in 50 ns windows, goes through trials at codes
   16, 8, 4, 6 and 5 and holds 3, the same sequence as on the capacitance
   extraction, and the trial at code 4 decays below the threshold well
   before its decision.

Calibration ran without its logic
   In a fresh work tree without ``make rtl``, the calibration transients ran
   with d_cosim's outputs unconnected ("Unable to open input file" and
   mismatched XSPICE counts, which the benches would only have refused at
   the end), and two of nine hung on their first time step. The benches that
   run limqa_cal now stop at once, before ngspice starts, when
   ``build/rtl/limqa_cal_cosim`` is missing.

Model
-----

The model (``limqa/model``) takes its parameters from three block decks at each
supply and temperature: the core in WIDE seen from a test current into the
tank, with the gain stage, buffer and mixer load in fixtures of their own; the
slices and the bank at 915 MHz; and a DC sweep of the slices for the
large-signal conductance. It adds the coil, the gain stage's output, the
slices, the bank, the buffer's input, the detector's input and a rest (the
wiring, about 1 µS) into the tank, and finds its poles from L C s² + (R C + G L) s
+ (1 + G R) = 0. In the CI run on 4e261b6 the model bench gave a gain error
of 0.085 / 0.105 / 0.178 dB at tt / ss / ff against the extracted core, and
the same held code as the transistor sweep.

Block deck took 20 s a code
   The first deck held every fixture and stepped 32 tail codes. Its operating
   point fell back to gmin and source stepping at each code, because the mixer
   load node had only capacitors on it and the unused bias-block outputs
   floated. Those nodes now have 1 GΩ and 100 kΩ to ground, and the core,
   the code runs and the DC sweep are three decks.

Code runs still 7 s
   Each of the 32 code runs solved the extracted slices' operating point again.
   The slices and the bank are now run with each bit on alone, none and all,
   and a code's admittance is the sum over its bits. At code 31 the sum and
   the run differ by 0.01 µS, so a grid point takes about 5 s.

Frequency outside the block sweep
   The first sweep ran from 860 to 970 MHz. At ss capacitor code 15 sits near
   810 MHz and at ff code 0 near 1020 MHz, so the logic bench's fits failed.
   The block sweep is now 700 to 1150 MHz.

No noise spectrum after .noise
   After a ``noise`` command ngspice's current plot is the integrated noise,
   and onoise_spectrum lives in the plot before it. The decks select the
   spectrum plot by number.

Ring limit took 35 s a corner
   The ring limit was a bisection over full pole solutions. It is now read
   from the compression curve, where gnet + gmn (1 − c(A)) = 0, which agrees
   within 0.1 mV.

Compression point (stretch row, not met)
   The model gives −49.0 / −54.9 / −55.5 dBm at tt / ss / ff against the
   stretch limit of −45 dBm (CI run on 4e261b6). At the held code the gain from the source EMF to
   the tank is about 35 dB at tt, so −45 dBm leaves 215 mV differential on the
   tank, where the slices at gm/ID of 10 have lost 15% of their conductance
   (7% at the −49.0 dBm compression point). A Q of 60 to 110 spares only a
   few percent of the slices' conductance. Meeting −45 dBm at ff would take
   about 3.4 times the slices' linear range, or 10 dB less gain. The
   architecture expected about −50 dBm, and no binding row is traded for it.
   It is listed in ``signoff/pending``. With the bank's resistance in, the
   held Q is lower and the CI run of dfd2466 gives −47.9 / −53.9 / −53.8 dBm,
   still short of the stretch limit.

Rest term hid the buffer and the detector
   The buffer's fixture ran with its outputs open, so its input read −1.7 µS
   against −13.7 µS into the mixer, and the board's match and coil
   resistance were typed into the model. The rest then held about −12 µS of
   buffer and the detector's +9 µS, and read −2 µS. The buffer fixture now
   drives the mixer as the core does, the coil (6.2 Ω, 27 nH) and the match
   come from a fixture of their own decks, the detector has a block run of
   its own on the tank nets at the core's bias with det_en and az low, and
   the rest is read at 915 MHz. It is 0.87 / 0.75 / 1.08 µS at tt / ss / ff
   and gnet_error 1.55 / 1.16 / 1.42 µS (``signoff sim signoff/limqa.toml
   model``), each held to 3 µS by a row of our own (model_rest and
   model_gnet).

Model calibration read the pole onset, not the trials
   The model held the pole onset less two, while limqa_cal decides on det at
   the end of each trial. A stable code within a few µS of zero still rings
   above threshold at the decision, and the search holds one lower. The
   model now takes its held code from the trial model of limqa_cal
   (``limqa/calmodel.py``), so model_cal_code reads what the chip does. In
   the logic bench 20 of 340 cases hold one below the onset less two, with
   the lowest Q 45.35 (tt, 1.62 V, −40 °C, mismatch draw 2). That is more
   than 10% above 40, so the trial still reads det once.

Hand-written searches in the tank model
   The ring limit and the tank amplitude used a 60-step bisection and the
   compression point an inverse interpolation. They use scipy's brentq and
   a PCHIP interpolant now.

Calibration bench around the model
----------------------------------

The logic bench (``benches/logic.py``, ``make cal``) fits the model on the
schematic blocks at tt, ss and ff, at 1.62, 1.8 and 1.98 V and −40, 27 and
85 °C, and turns each point into det traces for all 32 codes from the tank
envelope A0 exp(−gnet t / 2C) and a comparator with a threshold and a delay.
Each point gets a nominal case, two extremes of burst and threshold and eight
seeded mismatch draws. The error paths, mode changes and start pulses in each
trial run on the tt point. The expected codes come from the Python search on
the same traces, never from the RTL.

Decision-time slips show only near the onset
   With the decision cycle off by one, a clearly stable or clearly growing
   code gives the same answer. Only a barely stable code whose ring crosses
   the threshold between the eighth and tenth cycle shows it, so the extreme
   and mismatch cases carry those. A decision one cycle early or late gave
   5 or 6 misses in a scratch copy of the RTL, the back-off of one 624.

A stable code's ring limit read as an error
   The case builder required a positive ring limit on every code, and the
   model gives zero for a decaying code. Zero is now accepted.

Capacitor search missed on the schematic grid at ff
   The logic bench fitted its model on the schematic, where the bank's fixed
   MIMs (trimmed on the extraction) leave ff's best code at 15, still 5.5%
   off 915 MHz. There the top codes differ by 0.02 to 0.03 mV at rect at tail
   code 2, and a search with the residual at +0.1 mV ended on code 12 (99
   misses). The bench now fits the model on the lighter extractions of all
   six blocks, and refuses one that is missing or older than its schematic
   or layout script. The first coarse pair is 5 and 10 rather than 6 and 9,
   because 6 and 9 kept the right window only up to a residual of 0.05 mV on
   the old grid and 5 and 10 to 0.1 mV.

Compare residual in the logic bench
   On the drawn grid a residual of 0.1 mV at rect still left 22 searches at
   tt and 85 °C on code 7 instead of 6, 0.26 points further from 915 MHz. The
   bench applies the residual the comparator must hold, a fifth of the rect
   step of a 1.5% envelope step at 12 mV (12 µV), at both signs. The drawn
   detector misses that bound (see Detector), so the system bench's searched
   codes are what shows the search on the real comparator.

Stock flow
----------

``benches/flow.py`` runs limqa_cal through the PDK's stock OpenROAD flow
(sky130hd, ``flow/``) with CORNERS = slow fast, a 10 MHz clock and a 5%
derate, then times 6_final.odb with one corner loaded at a time.

Synthesis sized for a 100 ps clock
   The flow takes the synthesis clock period from the SDC's -period as
   picoseconds, and ours is in ns. ABC_CLOCK_PERIOD_IN_PS is set to 100000.

Port budgets against the ideal clock
   Budgets must follow the built tree, so timing repair moved out of the
   clock-tree step. POST_CTS_TCL reads the SDC again after setting
   clock_tree_built, and reads its path from LIMQA_SDC because the step
   clears SDC_FILE.

Four-thread DRC deck
   The stock KLayout deck sets four threads. The script runs a one-thread copy
   from ``build/flow/`` through KLAYOUT_DRC_FILE, and fails if the deck stops
   setting its threads in exactly one place.

Loads set after the SPEF
   In the one-corner timing session the SDC's loads come after the SPEF, so
   the SPEF is read again. In this OpenROAD ``check_setup`` returns 1 when
   clean, and the timing script relies on that.

Recalibration interval
----------------------

The model's ``drift.interval`` calibrates at every degree from −40 to 85 °C
and walks each way until the held code's Q leaves 40 to 150 or the code
above it starts to grow (code margin below two). With the coil as the
specification gives it (no temperature coefficient), the Q window holds for
at least 33 K at tt, 29 K at ss and 36 K at ff from any calibration
temperature. A copper coil's resistance rises 0.39 %/K, which lowers Q when
hot on top of the slices' own drift, and brings the worst case to 10 K, 9 K
and 11 K. The code margin can fall to one after 7 K, when a calibration sits
just above a temperature at which the onset moves down a code, and the tank
then stays stable with its Q still in the window. These figures are from the
model fitted for the datasheet of the CI run of dfd2466, with the bank's
resistance in; on the capacitance-only bank they were 26, 23 and 29 K, and
the margin fell after 1 K. ``make recal`` ran the end cases on the extracted
core at tt (``doc/recalibration_run.txt``, commit dfd2466). Calibrated at
85 °C (held 4), the onset at −40 °C is code 5, so the margin is one and Q is
about 990, with no decay to 1% within the kick's record. Calibrated at
−40 °C (held 3), it has Q 51.1, 24.0 dB and a kick decay of 0.082 µs at
85 °C, where the model gives Q 50.6 and 23.9 dB.

Datasheet
---------

``tools/datasheet.py`` (``make datasheet``) builds ``doc/datasheet.md`` from
the last signoff run's values and bench outputs, and fits the model at tt,
ss and ff for the recalibration interval, the noise curve and the
calibration envelope.

WIDE noise marker at 859 MHz
   The noise bench prints its −3 dB points for every capacitor code before it
   chooses one, and the generator first took the last pair. It now takes the
   pair at the chosen capacitor code, which puts the marker at 913 MHz.

Drawn gain stage and buffer doubled the cost of a time point
   With the gain stage's and buffer's extractions with resistance (3,096 and
   2,180 resistors) in their lighter copies, keeping the resistors of the
   tank and input nets, the first 1.5 µs of the ss calibration took 140 s
   against 74 s with those blocks as schematic, at the same iteration count
   (about 2.8 a point from ``rusage all``, in runs of that deck outside
   signoff without the one-thread setting).
   Each input and cascode finger sat on its own piece of net, so nothing
   merged and the matrix grew. The lighter copies now replace each RF net's
   network by one resistor from its port, at the network's effective series
   resistance with every transistor terminal drawing an equal share of the
   current (14.5 Ω for the gain stage's inputs, 3.1 Ω for its tank nets, and
   105 Ω for the buffer's follower gates), and parallel fingers that then
   share their nets are written as one instance with m and mult, which keep
   the kit's mismatch spread of the mean of the fingers. The same 1.5 µs take
   82 s, and WIDE at tt (``signoff sim`` on the extracted core, with the
   detector still schematic) reads 18.23 dB, 38.55 MHz and a noise figure of
   4.86 dB against 18.27 dB, 38.50 MHz and 4.86 dB with the networks kept.

Narrow calibration at ss crawled with KLU at pivrel=0.1 on the drawn core
   The first narrow run at ss on the drawn core reached only 3.8 µs of its
   7.8 µs calibration in 14 minutes, nearly all of it in the first 0.5 µs
   from its operating point, while the system bench (supply ramp) ran
   normally. Its log showed the time points crawling, and it was stopped
   before ``rusage`` could print. The first 600 ns of that deck ran in 36
   to 52 s with pivrel=0.5, pivrel=1 or the default sparse solver (2.14
   iterations a point), and had not finished after 4 minutes at 0.1. KLU
   now pivots on every column (``.option klu pivrel=1``). Over the first
   2.5 µs, one thread each, the ss system deck took 264 and 260 s at 0.1
   and 1 with the same iterations (2.45 a point), and the ss narrow deck
   301 and 300 s at 0.5 and 1 (2.95 a point).
