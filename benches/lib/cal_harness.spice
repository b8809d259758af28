* limqa_cal in d_cosim between analog bridges, for transistor benches
* The calling deck defines the model limqa_cal_logic (d_cosim, ivlng, sim_args under $ROOT),
* because blocksim puts the project root only into the deck itself.
.subckt limqa_cal_harness clk rst_n start mode det track cap_in3 cap_in2 cap_in1 cap_in0
+ tail4 tail3 tail2 tail1 tail0 det_en az cmp cap3 cap2 cap1 cap0 burst_env coarse_env fine_env
+ done error code4 code3 code2 code1 code0 vdd vss

* inputs
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(mode vss) %vd(det vss)
+ %vd(track vss) %vd(cap_in3 vss) %vd(cap_in2 vss) %vd(cap_in1 vss) %vd(cap_in0 vss)]
+ [d_clk d_rst_n d_start d_mode d_det d_track d_cap_in3 d_cap_in2 d_cap_in1 d_cap_in0] harness_in

* logic
alogic [d_clk d_rst_n d_start d_mode d_det d_track d_cap_in3 d_cap_in2 d_cap_in1 d_cap_in0]
+ [d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_burst d_det_en d_az d_done d_error
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_cap3 d_cap2 d_cap1 d_cap0 d_cmp d_level] limqa_cal_logic

* The negm trials' burst is cut to 60 ns. A capacitor trial asks for its level with
* burst_level and keeps the source running for as long as burst stays high, at the WIDE
* level with the tail off and at the fine level at tail code 2.
aburst_late d_burst d_burst_late harness_delay
aburst_short [d_burst ~d_burst_late ~d_level] d_burst_short harness_and
acoarse [d_burst d_level ~d_tail1] d_coarse harness_and
afine [d_burst d_level d_tail1] d_fine harness_and
aenv [d_burst_short d_coarse d_fine] [%vd(burst_env vss) %vd(coarse_env vss) %vd(fine_env vss)] harness_env

* outputs
aout [d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_det_en d_az d_cmp d_done d_error
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_cap3 d_cap2 d_cap1 d_cap0]
+ [%vd(drive4 vss) %vd(drive3 vss) %vd(drive2 vss) %vd(drive1 vss) %vd(drive0 vss)
+ %vd(drive_en vss) %vd(drive_az vss) %vd(drive_cmp vss) %vd(drive_done vss) %vd(drive_error vss)
+ %vd(drive_c4 vss) %vd(drive_c3 vss) %vd(drive_c2 vss) %vd(drive_c1 vss) %vd(drive_c0 vss)
+ %vd(drive_cap3 vss) %vd(drive_cap2 vss) %vd(drive_cap1 vss) %vd(drive_cap0 vss)] harness_out

* output resistance of a small logic driver
rtail4 drive4 tail4 500
rtail3 drive3 tail3 500
rtail2 drive2 tail2 500
rtail1 drive1 tail1 500
rtail0 drive0 tail0 500
rdet_en drive_en det_en 500
raz drive_az az 500
rcmp drive_cmp cmp 500
rdone drive_done done 500
rerror drive_error error 500
rcode4 drive_c4 code4 500
rcode3 drive_c3 code3 500
rcode2 drive_c2 code2 500
rcode1 drive_c1 code1 500
rcode0 drive_c0 code0 500
rcap3 drive_cap3 cap3 500
rcap2 drive_cap2 cap2 500
rcap1 drive_cap1 cap1 500
rcap0 drive_cap0 cap0 500

* One threshold at half the supply, so det never reaches the logic as unknown.
.model harness_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model harness_delay d_buffer rise_delay=60n fall_delay=60n
.model harness_and d_and rise_delay=100p fall_delay=100p
.model harness_env dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
.model harness_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends limqa_cal_harness
