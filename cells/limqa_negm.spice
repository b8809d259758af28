* LIMQA negative-gm cell: binary slices of cross-coupled NMOS units on a 5-bit tail DAC

* One unit: cross-coupled pair, its own mirror tail and a tail switch below it
.subckt limqa_negm_unit tank_p tank_n enable mirror vss
* pair at gm/ID near 10 with 11.5 uA a side, L above minimum to keep gds small against gm
xpair_p tank_p tank_n common vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_n tank_n tank_p common vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.2 times the reference diode, plus its higher drain voltage, gives 23 uA; long L for matching
xtail common mirror foot vss sky130_fd_pr__nfet_01v8 L=1 W=4.35 nf=1 ad=1.2615 as=1.2615 pd=9.28 ps=9.28
* switch at the foot sees the full gate drive, so a small device drops only about 20 mV
xswitch foot enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
.ends limqa_negm_unit

.subckt limqa_negm tank_p tank_n tail4 tail3 tail2 tail1 tail0 ibias vdd vss

* reference diode with a dummy switch that matches the unit foot drop
xdiode ibias ibias diode_foot vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy diode_foot vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slice 0
xu0_0 tank_p tank_n tail0 ibias vss limqa_negm_unit

* slice 1
xu1_0 tank_p tank_n tail1 ibias vss limqa_negm_unit
xu1_1 tank_p tank_n tail1 ibias vss limqa_negm_unit

* slice 2
xu2_0 tank_p tank_n tail2 ibias vss limqa_negm_unit
xu2_1 tank_p tank_n tail2 ibias vss limqa_negm_unit
xu2_2 tank_p tank_n tail2 ibias vss limqa_negm_unit
xu2_3 tank_p tank_n tail2 ibias vss limqa_negm_unit

* slice 3
xu3_0 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_1 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_2 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_3 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_4 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_5 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_6 tank_p tank_n tail3 ibias vss limqa_negm_unit
xu3_7 tank_p tank_n tail3 ibias vss limqa_negm_unit

* slice 4
xu4_0 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_1 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_2 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_3 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_4 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_5 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_6 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_7 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_8 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_9 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_10 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_11 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_12 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_13 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_14 tank_p tank_n tail4 ibias vss limqa_negm_unit
xu4_15 tank_p tank_n tail4 ibias vss limqa_negm_unit

.ends limqa_negm
