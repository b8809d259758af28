* Tank envelope detector with RF preamplifier, rectifier and auto-zeroed comparator
.subckt limqa_detector tank_p tank_n det_en az cmp det ibias vdd vss

* comparator bias from the reference
* The comparator runs from the 10 uA reference rather than the beta multiplier, so its
* current and speed hold at ss and -40 C and its current does not rise at ff.
* The load diodes sit on vcomp, not vdd, so the loads' current does not follow the drop across
* xmhd as the later stages switch. The first stage has a diode of its own, because the second
* stage's swing kicks pcomp through its gate-drain capacitance, and through a shared pcomp
* that kick moved the first stage by several hundred uV at its input.
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, about 0.75 V
xmcn pcomp ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xmcd pcomp pcomp vcomp vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the second stage's load
xmcn1 pcomp1 ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA, as xmcn
xmcd1 pcomp1 pcomp1 vcomp vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmcd, for the first stage's load
* start-up: kick stays high, and xmst pulls on the PMOS mirror, until nbias comes up
xmsu kick vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 0.8 to 2.2 uA over the corners
xmsd kick nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a whole unit, so it sinks several times what xmsu gives
xmst pbias kick vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ several uA while kick is high

* Bias from a beta multiplier, so gm tracks 1/R of the same poly as the loads and the gain holds over corners.
xmna nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, about 12 uA, large because its offset sets the loop current
xmnb pbias nbias degen vss sky130_fd_pr__nfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ ratio 8 sets n*UT*ln 8 across the resistor
xrdegen degen vss vss sky130_fd_pr__res_high_po W=0.35 L=6.3 $ 7.2 kOhm
xmpa nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for output resistance and matching
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmpa

* input gate bias
xmps vgate pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xmbr vgate vgate vrep vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ input device at 0.4 of its size and current
xmbt vrep vrep vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, so the tail sits at its own gate voltage

* tank coupling
xcin_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, ten times the gate
xcin_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, ten times the gate
xrg_p vgate gate_p vss sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm, 5 uS differential on the tank
xrg_n vgate gate_n vss sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm, 5 uS differential on the tank

* The preamplifier and rectifier stay biased with det_en low, so the tank sees the same load in
* NARROW as during calibration and rect does not step when the comparator is enabled.
xm1p_a out1_n gate_p tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ half of 6.25, moderate inversion at 30 uA
xm1p_b out1_n gate_p tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ the other half, at the far end of the pair
xm1n_a out1_p gate_n tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ half of 6.25, moderate inversion at 30 uA
xm1n_b out1_p gate_n tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ the other half, in the middle of the pair
xm1t tail1 nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five units
xr1p vdd out1_p vss sky130_fd_pr__res_high_po W=0.35 L=6.4 $ 7.3 kOhm, 0.22 V drop
xr1n vdd out1_n vss sky130_fd_pr__res_high_po W=0.35 L=6.4 $ 7.3 kOhm, 0.22 V drop

* stage 2
xm2p_a out2_n out1_p tail2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ as stage 1
xm2p_b out2_n out1_p tail2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ as stage 1
xm2n_a out2_p out1_n tail2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ as stage 1
xm2n_b out2_p out1_n tail2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 $ as stage 1
xm2t tail2 nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five units
xr2p vdd out2_p vss sky130_fd_pr__res_high_po W=0.35 L=6.4 $ as stage 1
xr2n vdd out2_n vss sky130_fd_pr__res_high_po W=0.35 L=6.4 $ as stage 1

* rectifier
* The rectifier's gates are AC-coupled and biased together, because the preamplifier's DC
* offset reaches 0.2 V between out2_p and out2_n in mismatch, which leaves one rectifier
* device off and halves the rectified signal.
xck_p out2_p rin_p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF, twenty times the gate
xck_n out2_n rin_n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF, twenty times the gate
xrk_p vgate rin_p vss sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm, corner near 16 MHz
xrk_n vgate rin_n vss sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm, corner near 16 MHz
xmrp vdd rin_p rect vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near weak inversion, rect rises with the square of the swing
xmrn vdd rin_n rect vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near weak inversion, rect rises with the square of the swing
xmrt rect nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xcr rect vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 400 fF against the 1.8 GHz ripple, falls at 30 mV/ns

* threshold
* While az is high the comparator input settles at its trip point. The falling az edge then
* pulls it down by vdd*cth/(total), so rect must rise by vdd*cth/cc before det goes high.
* In compare mode (cmp high) step stays low, so det rises as soon as rect passes the level
* that it held when az fell.
xcc_1 rect sense sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ a quarter of 3.2 pF, sets the threshold with xcth
xcc_2 rect sense sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ a quarter of 3.2 pF
xcc_3 rect sense sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ a quarter of 3.2 pF
xcc_4 rect sense sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ a quarter of 3.2 pF
xcth step sense sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 $ 3.6 fF, 2.0 mV at rect before the wiring on sense
xmaz sense az_local amp1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, 7 kOhm at ss and -40 C against 43 kOhm for the standard device
* The PMOS half keeps the switch on at ss and 1.62 V, where the trip point sits too near vdd
* for the NMOS alone. Its well follows amp1 only while az is high, so it has no body effect
* there, and goes to vdd for the hold. A well left on amp1 forward-biases the junction on
* sense when amp1 falls to 0.05 V with det high, and bleeds the held charge.
xmazp sense az_b amp1 azwell sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS against hole mobility
xmwn azwell az_local amp1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the well
xmwp azwell az_local vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the well

* Injection dummies. Each switch's gate, channel and well step on sense is met by a dummy
* with both ends on sense that steps the other way at the same edge. The PMOS dummy's well
* (dwell) mirrors azwell: at vdd while az is high, then at vrep, which sits within 40 mV of
* the trip point at every corner. With det_en low it stays at vdd like azwell, so the idle
* sense node leaks towards the same level as before and the first auto-zero still settles at
* ss within its two cycles.
xmazd sense az_b sense vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xmaz, for half its channel charge
xmazpd sense az_local sense dwell sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ least injection over tt, ss and ff on the schematic
xmdp dwell az_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the well
xmdp2 dwell det_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the well
xmdn dwell az_b dwell_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the well
xmdn2 dwell_mid det_en vrep vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the well

* comparator
xmhd vcomp det_en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ small drop at 45 uA
* Current-source loads set the first two stages' speed, because inverters at their trip point
* run in deep subthreshold at ss and -40 C and take most of the wait to recover.
xma1p amp1 pcomp1 vcomp vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA slews sense onto its trip point within the first auto-zero
xma1n amp1 sense vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ auto-zeroed to its own gate voltage
xma2p amp2 pcomp vcomp vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first stage
xma2n amp2 amp1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first stage, so amp1 biases it
xma3p amp3 amp2 vcomp vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, little current while amp2 sits mid-rail
xma3n amp3 amp2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little current while amp2 sits mid-rail
xma4p amp4 amp3 vcomp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xma4n amp4 amp3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size

* output, low while det_en is low
xmgp1 gated amp4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmgp2 gated det_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmgn1 gated amp4 stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmgn2 stack det_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmop det gated vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and wiring
xmon det gated vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input and wiring

* enable and auto-zero buffers
xmep det_en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmen det_en_b det_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xmzp1 az_b az vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmzn1 az_b az vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xmzp2 az_local az_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmzn2 az_local az_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size

* threshold step, NOR of az_b and cmp
xmsp1 step_mid cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full-swing step for xcth
xmsp2 step az_b step_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full-swing step for xcth
xmsn1 step az_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xmsn2 step cmp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
.ends limqa_detector
