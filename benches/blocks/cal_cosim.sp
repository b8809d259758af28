limqa_cal in d_cosim with a stand-in detector
.include $ROOT/benches/lib/cal_harness.spice
.model limqa_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/limqa_cal_cosim"]

vsupply vdd 0 {vdd}

* clock, reset and pins through a source resistance
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_src rst_n 100
vstart start_src 0 0
rstart start_src start 100
vmode mode_src 0 {vdd}
rmode mode_src mode 100

* bank code passed through, code 7
vtrack track 0 0
vcap_in3 cap_in3 0 0
vcap_in2 cap_in2 0 {vdd}
vcap_in1 cap_in1 0 {vdd}
vcap_in0 cap_in0 0 {vdd}

xcal clk rst_n start mode det track cap_in3 cap_in2 cap_in1 cap_in0
+ tail4 tail3 tail2 tail1 tail0 det_en az cmp cap3 cap2 cap1 cap0 burst_env coarse_env fine_env
+ done error code4 code3 code2 code1 code0 vdd 0 limqa_cal_harness

* loads of the logic outputs
ctail4 tail4 0 20f
ctail3 tail3 0 20f
ctail2 tail2 0 20f
ctail1 tail1 0 20f
ctail0 tail0 0 20f
cdet_en det_en 0 20f
caz az 0 20f
ccmp cmp 0 20f
ccap3 cap3 0 20f
ccap2 cap2 0 20f
ccap1 cap1 0 20f
ccap0 cap0 0 20f
cdone done 0 20f
cerror error 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

* stand-in detector: an envelope that builds up over about 300 ns once the
* tail code reads 6 or more, and a comparator on it
btail tail_code 0 v = u(v(tail4)-{vdd/2})*16 + u(v(tail3)-{vdd/2})*8 + u(v(tail2)-{vdd/2})*4
+ + u(v(tail1)-{vdd/2})*2 + u(v(tail0)-{vdd/2})
benv env_src 0 v = u(v(tail_code)-5.5)
renv env_src env 30k
cenv env 0 10p
bdet det_src 0 v = {vdd}*u(v(env)-0.5)
rdet det_src det 1k
cdet det 0 20f

.control
set num_threads=1
tran 1n 8.5u
meas tran t_start when v(det_en)={vdd/2} rise=1
meas tran t_done when v(done)={vdd/2} rise=1
meas tran burst_area integ v(burst_env) from=0 to=8.5u
meas tran burst_width trig v(burst_env) val=0.5 rise=1 targ v(burst_env) val=0.5 fall=1
meas tran c4 find v(code4) at=8.4u
meas tran c3 find v(code3) at=8.4u
meas tran c2 find v(code2) at=8.4u
meas tran c1 find v(code1) at=8.4u
meas tran c0 find v(code0) at=8.4u
meas tran err find v(error) at=8.4u
meas tran tl find v(tail_code) at=8.4u
meas tran supply find v(vdd) at=8.4u
meas tran k3 find v(cap3) at=8.4u
meas tran k2 find v(cap2) at=8.4u
meas tran k1 find v(cap1) at=8.4u
meas tran k0 find v(cap0) at=8.4u
meas tran level_area integ v(coarse_env)+v(fine_env) from=0 to=8.5u
let half = supply/2
let done = t_done gt 0
let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let error = err gt half
let tail_held = tl
let cap = 8*(k3 gt half) + 4*(k2 gt half) + 2*(k1 gt half) + (k0 gt half)
let level_ns = level_area*1e9
let bursts = floor(burst_area/60e-9 + 0.5)
let burst_ns = burst_width*1e9
let cal_us = (t_done - t_start)*1e6
echo done = $&done
echo code = $&code
echo error = $&error
echo tail_held = $&tail_held
echo cap = $&cap
echo level_ns = $&level_ns
echo bursts = $&bursts
echo burst_ns = $&burst_ns
echo cal_us = $&cal_us
.endc
.end
