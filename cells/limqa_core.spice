* LIMQA core: the six drawn blocks and the wiring between them
.subckt limqa_core vdd vss in_p in_n tank_p tank_n out_p out_n iref
+ tail4 tail3 tail2 tail1 tail0 cap3 cap2 cap1 cap0 det_en az cmp det

xbank tank_p_bank tank_n_bank cap3 cap2 cap1 cap0 vdd vss limqa_capbank
xnegm tank_p_spine tank_n_spine tail4 tail3 tail2 tail1 tail0 ib_negm vdd vss limqa_negm
xgain in_p in_n tank_p_spine tank_n_spine ib_gain vdd vss limqa_gain
xbuffer tank_p_spine tank_n_spine out_p out_n ib_buf vdd vss limqa_buffer
xdetector tank_p_spine tank_n_spine det_en az cmp det ib_det vdd vss limqa_detector
xbias iref ib_gain ib_buf ib_negm ib_det vdd vss limqa_bias

* tank route
* The coil's pins land on the middle of the bank's tank buses, so nearly all of the tank
* current stays off the spine. The spine runs from each landing along the bank's edge and
* then east between the other four blocks, on metal 5 over metal 4, 20 um wide a side
* (LIMQA floorplan, Tank route). It is 0.21 ohm to the farthest landing, and the resistor
* is the mean over the four blocks' landings.
r_route_p tank_p tank_p_bank 0.01
r_route_n tank_n tank_n_bank 0.01
r_spine_p tank_p_bank tank_p_spine 0.16
r_spine_n tank_n_bank tank_n_spine 0.16
cw_spine_p_near tank_p_bank vss 38f
cw_spine_n_near tank_n_bank vss 38f
cw_spine_p_far tank_p_spine vss 38f
cw_spine_n_far tank_n_spine vss 38f
cw_spine tank_p_spine tank_n_spine 8f

* signal and control wiring, about 0.09 fF/um
cw_in_p in_p vss 5f
cw_in_n in_n vss 5f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_ib_gain ib_gain vss 8f
cw_ib_buf ib_buf vss 6f
cw_ib_negm ib_negm vss 14f
cw_ib_det ib_det vss 4f
cw_iref iref vss 5f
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
cw_cmp cmp vss 5f
cw_det det vss 5f
.ends limqa_core
