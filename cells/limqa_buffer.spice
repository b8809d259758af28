* LIMQA tank buffer: NMOS source followers into the mixer input
.subckt limqa_buffer tank_p tank_n out_p out_n ibias vdd vss

* followers
xm_follower_p vdd tank_p out_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ Cgs near 10 fF keeps the negative input conductance small
xm_follower_n vdd tank_n out_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ Cgs near 10 fF keeps the negative input conductance small

* tail mirror, 25 to 1
xm_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L 0.5 keeps the copy steady as the output DC moves
xm_tail_p out_p ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54  $ 25 diode units, 250 uA
xm_tail_n out_n ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54  $ 25 diode units, 250 uA

.ends limqa_buffer
