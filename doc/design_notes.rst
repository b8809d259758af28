LIMQA design notes
==================

Each entry is a failure met while building the first schematic core, with its
cause and the fix that went in. Block figures come from the block testbenches
under ``benches/blocks`` run with ``tools/blocksim``; core figures from
``make sim`` or ``signoff sim``, all on the schematic.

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

Negative-gm cell
----------------

Unit tail current 24.45 µA instead of 23 µA
   The unit tail sits at a higher drain voltage than the reference diode. The
   tail width went from 4.6 to 4.35 µm, giving 23.35 µA and a step of
   57.4 µS at tt.

Capacitor bank
--------------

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
   tank swing. It stays listed in stress_v and is open.

No spare tuning range at ss and ff
   In the CI run the best capacitor code is 0 at ss (0.44% off 915 MHz) and 15
   at ff (0.25% off), so the bank has no code to spare at either end of the
   MIM spread. The fc_error row is met, but the extracted core must not add
   more spread. This is open for the layout, where the fixed MIM is trimmed.

Detector
--------

Preamplifier gain spread of 12.4 to 20.4 dB over the corners
   With a fixed 10 µA bias, gm and the poly load resistors drift in opposite
   directions. The detector now biases itself from a beta multiplier on the
   same poly, which brings the spread to 15.9 to 18.6 dB. ibias only starts
   the loop.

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
   threshold reads 10.2, 9.8 and 11.9 mV at tt, ss and ff on the detector
   bench (``tools/blocksim CORNER benches/detector.sp``).

Beta multiplier stuck near zero current on a supply ramp
   The system bench starts from a supply ramp, and there the detector's bias
   loop crept up for microseconds instead of starting, so det stayed low and
   the calibration held code 27 with the tank oscillating. The start-up device
   took its gate from the reference diode and its source from nbias, so its
   drive fell away as soon as nbias moved. It was replaced by a weak pull-up
   and an NMOS on nbias that hold a kick node high until the loop runs, and a
   kick device that then pulls on the PMOS mirror. The loop now runs 0.5 µs
   after a 0.5 µs ramp at every corner, with the kick device under 1 nA
   afterwards (``benches/blocks/detector_startup.sp``).

Detector current above its budget at ff
   With det_en high the detector drew about 316 µA at ff against the 300 µA
   budget on its block testbench, measured before the comparator's first two
   stages went from 6 to 24 µA, so it draws more now. The preamplifier and
   rectifier also stay on with det_en low. The supply rows are met with margin (1.58 mA NARROW at tt), so this is
   left open for the next pass on the detector.

Calibration logic
-----------------

Icarus crashed on a function returning from inside a case statement
   The function now assigns its result to its own name. Icarus also refuses
   output or array ports on functions, so the reference search in the
   testbench uses module variables.


Whole circuit
-------------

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
   enabled slices see up to 2.11 V from drain to source (system bench at ff).
   Next in the list are the bank's gate drivers, level devices and switches at
   1.995 V. They swing rail to rail at a 1.98 V supply, so the 15 mV of ripple
   that the tank couples onto them is enough to pass the limit. This is open:
   a tail cascode or an amplitude limit in the slices is needed, and stiffer
   bank gate drivers.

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
