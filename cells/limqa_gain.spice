* LIMQA gain stage: cascoded pseudo-differential common-source pair
.subckt limqa_gain in_p in_n tank_p tank_n ibias vdd vss

* input pair
* 32 fingers of 3.3 um rather than 33 of 3.2 um (same W): the drawn units pair two fingers
* around one drain, so each side needs an even count.
xm_in_p mid_p in_p vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=105.6 nf=32 ad=15.31 as=15.78 pd=115.2 ps=118.8  $ 0.25 um cuts DIBL, 330 uA at gm/ID near 18
xm_in_n mid_n in_n vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=105.6 nf=32 ad=15.31 as=15.78 pd=115.2 ps=118.8  $ 0.25 um cuts DIBL, 330 uA at gm/ID near 18

* cascodes
xm_cas_p tank_p cascode_gate mid_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22  $ wide enough to leave the input pair 0.5 V at ss
xm_cas_n tank_n cascode_gate mid_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22  $ wide enough to leave the input pair 0.5 V at ss

* replica diode and gate bias
xm_replica ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ a 33rd of the width of each input device
xr_gate_p ibias in_p vss sky130_fd_pr__res_high_po w=0.35 l=19.5  $ 20 k, 100 times the 200 ohm source per side
xr_gate_n ibias in_n vss sky130_fd_pr__res_high_po w=0.35 l=19.5
xc_replica ibias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.55 pF quiets the shared gate bias at RF

* cascode gate
* The cascode gate hangs from vdd, so the cascode keeps about 1 V across it at DC
* and stays inside 1.98 V when the tank swings above vdd.
xm_cascode_sink cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ replica density, about 12 uA
xr_cascode vdd cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=18.4  $ 19 k, 0.23 V below vdd at tt
xc_cascode vdd cascode_gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.55 pF ties the cascode gate to vdd at RF

.ends limqa_gain
