* LIMQA capacitor bank: fixed MIM plus a 4-bit binary switched-MIM bank

* one bank unit: MIM, series NMOS switch, MIM
* The top plates face the switch, so the bottom plates' substrate capacitance sits on the tank
* nets and the switch nodes carry as little fixed capacitance as possible.
.subckt limqa_capbank_unit tank_p tank_n gate node_a node_b vss switch_width=10.5 mim_side=4.77
xcap_p node_a tank_p sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side}
xcap_n node_b tank_n sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side}
xswitch node_a gate node_b vss sky130_fd_pr__nfet_01v8 L=0.15 W={switch_width} nf=1 ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}
.ends limqa_capbank_unit

* switch-node bias in six segments, the length set by the bit
* A segment puts only its own end capacitance on the switch node, a sixth of one long bar's.
.subckt limqa_capbank_bias node level vss length=53.5
xsegment1 node tap1 vss sky130_fd_pr__res_high_po W=0.35 L={length}
xsegment2 tap1 tap2 vss sky130_fd_pr__res_high_po W=0.35 L={length}
xsegment3 tap2 tap3 vss sky130_fd_pr__res_high_po W=0.35 L={length}
xsegment4 tap3 tap4 vss sky130_fd_pr__res_high_po W=0.35 L={length}
xsegment5 tap4 tap5 vss sky130_fd_pr__res_high_po W=0.35 L={length}
xsegment6 tap5 level vss sky130_fd_pr__res_high_po W=0.35 L={length}
.ends limqa_capbank_bias

.subckt limqa_capbank tank_p tank_n cap3 cap2 cap1 cap0 vdd vss

* fixed part
* Trimmed on the extracted core, so that code 0 sits above and code 15 below 915 MHz at every corner.
* Two MIMs in antiparallel keep the plate parasitics the same on both tank nets.
xfixed_p tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=12.76 L=12.76
xfixed_n tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=12.76 L=12.76

* drive rail and foot, twenty equal segments
* The drivers run from 19/20 of vdd (1.88 V at ff), so an on switch keeps about 0.1 V of room
* under the 1.98 V stress limit for tank ripple on its nodes and still gets 1.54 V at ss.
* The input buffers pull down to the foot at 1/20 of vdd, so no device sees the full pin level
* across it. The ladder follows the supply ramp directly.
xladder1 vdd rail vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder2 rail ladder2 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder3 ladder2 ladder3 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder4 ladder3 ladder4 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder5 ladder4 ladder5 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder6 ladder5 ladder6 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder7 ladder6 ladder7 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder8 ladder7 ladder8 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder9 ladder8 ladder9 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder10 ladder9 ladder10 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder11 ladder10 ladder11 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder12 ladder11 ladder12 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder13 ladder12 ladder13 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder14 ladder13 ladder14 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder15 ladder14 ladder15 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder16 ladder15 ladder16 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder17 ladder16 ladder17 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder18 ladder17 ladder18 vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder19 ladder18 foot vss sky130_fd_pr__res_high_po W=0.35 L=53.5
xladder20 foot vss vss sky130_fd_pr__res_high_po W=0.35 L=53.5

* off level
* Off nodes sit at vdd/2, so a full 0.75 V tank swing leaves them between 0.24 V and 1.74 V at ff.
* The off switch then stays off, its gate-drain voltage stays under 1.98 V and its junctions stay
* reverse-biased. A bit that turns off kicks its nodes below ground and then draws about 1 pC, so an
* LVT follower drives the level. Its gate sits one replica Vgs above the middle of a string with a
* diode-connected replica on each side, which holds the level near vdd/2 at every corner (0.80 V at
* ss, 1.01 V at ff). Regular-Vt devices would need a gate above vdd at ss and -40 C.
xreplica_top1 vdd replica_top1 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top2 replica_top1 replica_top2 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top3 replica_top2 replica_top3 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top4 replica_top3 replica_top4 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top5 replica_top4 replica_top5 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top6 replica_top5 replica_top6 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top7 replica_top6 replica_top7 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top8 replica_top7 replica_top8 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top9 replica_top8 replica_top9 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top10 replica_top9 replica_top10 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top11 replica_top10 replica_top11 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_top12 replica_top11 follow_gate vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_upper follow_gate follow_gate off_reference vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_lower off_reference off_reference replica_foot vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_bottom1 replica_foot replica_bottom1 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom2 replica_bottom1 replica_bottom2 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom3 replica_bottom2 replica_bottom3 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom4 replica_bottom3 replica_bottom4 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom5 replica_bottom4 replica_bottom5 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom6 replica_bottom5 replica_bottom6 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom7 replica_bottom6 replica_bottom7 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom8 replica_bottom7 replica_bottom8 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom9 replica_bottom8 replica_bottom9 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom10 replica_bottom9 replica_bottom10 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom11 replica_bottom10 replica_bottom11 vss sky130_fd_pr__res_high_po W=0.35 L=20
xreplica_bottom12 replica_bottom11 vss vss sky130_fd_pr__res_high_po W=0.35 L=20
* The follower runs on about 4 uA from a 200 kOhm sink, near the replica's current density, so it
* also settles the last few mV quickly.
xfollower vdd follow_gate off_level vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink1 off_level sink1 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink2 sink1 sink2 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink3 sink2 sink3 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink4 sink3 sink4 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink5 sink4 sink5 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink6 sink5 sink6 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink7 sink6 sink7 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink8 sink7 sink8 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink9 sink8 sink9 vss sky130_fd_pr__res_high_po W=0.35 L=20
xsink10 sink9 vss vss sky130_fd_pr__res_high_po W=0.35 L=20

* bit 0
* buffer and driver on the rail, then the level pair that picks 0 or the off level
xbuffer_p0 cap_b0 cap0 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n0 cap_b0 cap0 foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p0 gate0 cap_b0 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n0 gate0 cap_b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The level PMOS is LVT, with its well on the off level. A regular PMOS with 0.8 V across it
* sat in weak inversion at ss and -40 C and left the off nodes creeping for microseconds.
xlevel_p0 level0 gate0 off_level off_level sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlevel_n0 level0 gate0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each bit's bias scales with its node capacitance (0.11 pF at bit 0 to 0.61 pF at bit 3 at ss),
* 250, 150, 100 and 50 kOhm a node, so every node settles with about 35 ns. The bias costs
* 0.35/R of differential loss for each off bit, at most 7 uS (bit 3).
xbias_a0 node_a0 level0 vss limqa_capbank_bias length=43.2
xbias_b0 node_b0 level0 vss limqa_capbank_bias length=43.2
* The low bits' MIMs are 10 nm larger than bit 3's, which keeps the step from code 7 to 8 in
* line with the rest, and under 2% of the tank at ff with the passives high.
* Switch widths differ by bit to even out the off-state capacitance a unit sees in the drawn bank.
* Bit 3 shares its node wiring among eight units and the low bits among few, so bit 3 gets the
* widest switches. Without that wiring the schematic's bit 3 steps come out about 4% light.
xunit0_0 tank_p tank_n gate0 node_a0 node_b0 vss limqa_capbank_unit switch_width=10.5 mim_side=4.78

* bit 1
xbuffer_p1 cap_b1 cap1 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n1 cap_b1 cap1 foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p1 gate1 cap_b1 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n1 gate1 cap_b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_p1 level1 gate1 off_level off_level sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlevel_n1 level1 gate1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_a1 node_a1 level1 vss limqa_capbank_bias length=25.2
xbias_b1 node_b1 level1 vss limqa_capbank_bias length=25.2
xunit1_0 tank_p tank_n gate1 node_a1 node_b1 vss limqa_capbank_unit switch_width=11.5 mim_side=4.78
xunit1_1 tank_p tank_n gate1 node_a1 node_b1 vss limqa_capbank_unit switch_width=11.5 mim_side=4.78

* bit 2
xbuffer_p2 cap_b2 cap2 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n2 cap_b2 cap2 foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p2 gate2 cap_b2 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n2 gate2 cap_b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_p2 level2 gate2 off_level off_level sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlevel_n2 level2 gate2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_a2 node_a2 level2 vss limqa_capbank_bias length=16.25
xbias_b2 node_b2 level2 vss limqa_capbank_bias length=16.25
xunit2_0 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13 mim_side=4.78
xunit2_1 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13 mim_side=4.78
xunit2_2 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13 mim_side=4.78
xunit2_3 tank_p tank_n gate2 node_a2 node_b2 vss limqa_capbank_unit switch_width=13 mim_side=4.78

* bit 3
xbuffer_p3 cap_b3 cap3 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_n3 cap_b3 cap3 foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p3 gate3 cap_b3 rail vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n3 gate3 cap_b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevel_p3 level3 gate3 off_level off_level sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlevel_n3 level3 gate3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_a3 node_a3 level3 vss limqa_capbank_bias length=7.25
xbias_b3 node_b3 level3 vss limqa_capbank_bias length=7.25
xunit3_0 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_1 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_2 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_3 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_4 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_5 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_6 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7
xunit3_7 tank_p tank_n gate3 node_a3 node_b3 vss limqa_capbank_unit switch_width=15.7

.ends limqa_capbank
