* LIMQA bias: 10 uA reference copied to every block
.subckt limqa_bias iref ibias_gain ibias_buf ibias_negm ibias_det vdd vss

* reference diode and turn-around
xm_reference iref iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ long to hold the copy flat over supply
xm_turn pmos_gate iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches the reference, 10 uA into the PMOS diode
xm_pmos_diode pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ wide for a low Vsg, so the outputs keep headroom at 1.62 V

* block outputs, one device each
xm_out_gain ibias_gain pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ 1:1 with the PMOS diode
xm_out_buf ibias_buf pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm_out_negm ibias_negm pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm_out_det ibias_det pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

.ends limqa_bias
