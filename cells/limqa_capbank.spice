* LIMQA capacitor bank: fixed MIM plus a 4-bit binary switched-MIM bank

* unit: MIM, series NMOS switch, MIM
.subckt limqa_capbank_unit tank_p tank_n gate node_a node_b vss switch_width=14.9
* 4.58 um square gives a step of 1.62% of the tank once the off-state switch parasitics are counted
xcap_p tank_p node_a sky130_fd_pr__cap_mim_m3_1 W=4.58 L=4.58
xcap_n tank_n node_b sky130_fd_pr__cap_mim_m3_1 W=4.58 L=4.58
* wide switch keeps the on-state loss near 0.7 uS a unit
xswitch node_a gate node_b vss sky130_fd_pr__nfet_01v8 L=0.15 W={switch_width} nf=1 ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}
.ends limqa_capbank_unit

.subckt limqa_capbank tank_p tank_n cap3 cap2 cap1 cap0 vdd vss

* fixed part
* Trimmed in the core so the tank sits at 915 MHz near code 7 at tt in NARROW.
* Two MIMs in antiparallel keep the plate parasitics the same on both tank nets.
xfixed_p tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=14.26 L=14.26
xfixed_n tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=14.26 L=14.26

* off level for the switch nodes
* Off switch nodes sit near 2/3 of vdd rather than vdd, so that under full tank swing
* an off switch stays off and its drain stays within 1.98 V of its gate.
* three equal segments hold the ratio over the res corners
xdivider_top vdd off_level vss sky130_fd_pr__res_high_po W=0.35 L=322
xdivider_mid off_level divider_tap vss sky130_fd_pr__res_high_po W=0.35 L=322
xdivider_bot divider_tap vss vss sky130_fd_pr__res_high_po W=0.35 L=322

* bit 0
* minimum logic buffer, then the switch gate driver
xbuffer_p0 cap_b0 cap0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n0 cap_b0 cap0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p0 gate0 cap_b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n0 gate0 cap_b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias level: 0 when the bit is on, off_level when it is off
xlevel_p0 level0 gate0 off_level vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlevel_n0 level0 gate0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 300 kOhm at nominal and 256 kOhm at res-low, so the bias adds about 1 uS a bit to the tank loss
xbias_a0 node_a0 level0 vss sky130_fd_pr__res_high_po W=0.35 L=322
xbias_b0 node_b0 level0 vss sky130_fd_pr__res_high_po W=0.35 L=322
* Switches of the low bits are narrower to offset the end capacitance of their bias
* resistors, which the low bits share among fewer units, so every bit weighs the same per unit.
xunit0_0 tank_p tank_n gate0 node_a0 node_b0 vss limqa_capbank_unit switch_width=7.3

* bit 1
xbuffer_p1 cap_b1 cap1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n1 cap_b1 cap1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p1 gate1 cap_b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n1 gate1 cap_b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_p1 level1 gate1 off_level vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlevel_n1 level1 gate1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_a1 node_a1 level1 vss sky130_fd_pr__res_high_po W=0.35 L=322
xbias_b1 node_b1 level1 vss sky130_fd_pr__res_high_po W=0.35 L=322
xunit1_0 tank_p tank_n gate1 node_a1 node_b1 vss limqa_capbank_unit switch_width=11.65
xunit1_1 tank_p tank_n gate1 node_a1 node_b1 vss limqa_capbank_unit switch_width=11.65

* bit 2
xbuffer_p2 cap_b2 cap2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n2 cap_b2 cap2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p2 gate2 cap_b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n2 gate2 cap_b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_p2 level2 gate2 off_level vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlevel_n2 level2 gate2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_a2 node_a2 level2 vss sky130_fd_pr__res_high_po W=0.35 L=322
xbias_b2 node_b2 level2 vss sky130_fd_pr__res_high_po W=0.35 L=322
xunit2_0 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13.8
xunit2_1 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13.8
xunit2_2 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13.8
xunit2_3 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13.8

* bit 3
xbuffer_p3 cap_b3 cap3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n3 cap_b3 cap3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p3 gate3 cap_b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n3 gate3 cap_b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_p3 level3 gate3 off_level vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlevel_n3 level3 gate3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_a3 node_a3 level3 vss sky130_fd_pr__res_high_po W=0.35 L=322
xbias_b3 node_b3 level3 vss sky130_fd_pr__res_high_po W=0.35 L=322
xunit3_0 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_1 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_2 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_3 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_4 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_5 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_6 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9
xunit3_7 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=14.9

.ends limqa_capbank
