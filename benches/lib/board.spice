* Board around the core: L match, off-core coil and the mixer input
.include $ROOT/benches/lib/match.spice
.include $ROOT/benches/lib/coil.spice

.subckt limqa_board src_p src_n in_p in_n tank_p tank_n out_p out_n vdd vss
xmatch src_p src_n in_p in_n limqa_match
xcoil tank_p tank_n vdd limqa_coil

* mixer input, 0.25 pF a side
xmixer_p out_p vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xmixer_n out_n vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends limqa_board
