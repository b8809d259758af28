* LIMQA negative-gm cell: binary slices of cross-coupled NMOS units on a 5-bit tail DAC

* One unit: cross-coupled pair and its own mirror tail, on its slice's common and sink nodes
.subckt limqa_negm_unit tank_p tank_n common sink mirror vss
* pair at gm/ID near 10 with 11.5 uA a side, L above minimum to keep gds small against gm
xpair_p tank_p tank_n common vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_n tank_n tank_p common vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.24 times the reference diode, plus its higher drain voltage, gives 23 uA; long L for matching
xtail sink mirror vss vss sky130_fd_pr__nfet_01v8 L=1 W=4.48 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
.ends limqa_negm_unit

.subckt limqa_negm tank_p tank_n tail4 tail3 tail2 tail1 tail0 ibias vdd vss

* reference diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slice 0
* Under a full tank swing the common node rides up with the tank, so the tail and its switch
* sit below a cascode whose gate is on vdd, which holds them under vdd minus its Vgs. At DC the
* cascode is in triode and costs the tail little headroom. The switch sits above the tail, so
* its gate is never driven against vss, and the tail sources meet vss like the diode's.
* One cascode and one switch serve the whole slice, both sized per unit.
xcascode0 common0 vdd clamp0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum L, 1 um a unit: it only has to clamp
xswitch0 clamp0 tail0 sink0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  $ 1.15 um a unit, a drop of tens of mV in the tail's ample headroom
xu0_0 tank_p tank_n common0 sink0 ibias vss limqa_negm_unit

* slice 1
xcascode1 common1 vdd clamp1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch1 clamp1 tail1 sink1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
xu1_0 tank_p tank_n common1 sink1 ibias vss limqa_negm_unit
xu1_1 tank_p tank_n common1 sink1 ibias vss limqa_negm_unit

* slice 2
xcascode2 common2 vdd clamp2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch2 clamp2 tail2 sink2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xu2_0 tank_p tank_n common2 sink2 ibias vss limqa_negm_unit
xu2_1 tank_p tank_n common2 sink2 ibias vss limqa_negm_unit
xu2_2 tank_p tank_n common2 sink2 ibias vss limqa_negm_unit
xu2_3 tank_p tank_n common2 sink2 ibias vss limqa_negm_unit

* slice 3
xcascode3 common3 vdd clamp3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch3 clamp3 tail3 sink3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=9.2 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xu3_0 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_1 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_2 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_3 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_4 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_5 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_6 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit
xu3_7 tank_p tank_n common3 sink3 ibias vss limqa_negm_unit

* slice 4
xcascode4 common4 vdd clamp4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch4 clamp4 tail4 sink4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=18.4 nf=1 ad=5.336 as=5.336 pd=37.38 ps=37.38
xu4_0 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_1 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_2 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_3 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_4 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_5 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_6 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_7 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_8 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_9 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_10 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_11 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_12 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_13 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_14 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit
xu4_15 tank_p tank_n common4 sink4 ibias vss limqa_negm_unit

.ends limqa_negm
