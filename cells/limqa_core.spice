* LIMQA core: the six blocks and estimated wire loads
.subckt limqa_core vdd vss in_p in_n tank_p tank_n out_p out_n iref
+ tail4 tail3 tail2 tail1 tail0 cap3 cap2 cap1 cap0 det_en az det

xnegm tank_p tank_n tail4 tail3 tail2 tail1 tail0 ib_negm vdd vss limqa_negm
xbank tank_p tank_n cap3 cap2 cap1 cap0 vdd vss limqa_capbank
xgain in_p in_n tank_p tank_n ib_gain vdd vss limqa_gain
xbuffer tank_p tank_n out_p out_n ib_buf vdd vss limqa_buffer
xdetector tank_p tank_n det_en az det ib_det vdd vss limqa_detector
xbias iref ib_gain ib_buf ib_negm ib_det vdd vss limqa_bias

* wire loads
* The tank nets run past every block on met3/met4, about 200 um each side outside
* limqa_negm and limqa_capbank, whose own wiring comes with their extraction.
cw_tank_p tank_p vss 30f
cw_tank_n tank_n vss 30f
cw_tank tank_p tank_n 5f
cw_in_p in_p vss 15f
cw_in_n in_n vss 15f
cw_out_p out_p vss 20f
cw_out_n out_n vss 20f
cw_ib_gain ib_gain vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_negm ib_negm vss 10f
cw_ib_det ib_det vss 10f
cw_iref iref vss 10f
cw_tail4 tail4 vss 5f
cw_tail3 tail3 vss 5f
cw_tail2 tail2 vss 5f
cw_tail1 tail1 vss 5f
cw_tail0 tail0 vss 5f
cw_cap3 cap3 vss 5f
cw_cap2 cap2 vss 5f
cw_cap1 cap1 vss 5f
cw_cap0 cap0 vss 5f
cw_det_en det_en vss 5f
cw_az az vss 5f
cw_det det vss 5f
.ends limqa_core
