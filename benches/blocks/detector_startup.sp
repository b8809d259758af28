limqa_detector bias start-up on a supply ramp, loop and kick currents after the ramp
.include $ROOT/benches/lib/reference.spice
.include $ROOT/cells/limqa_bias.spice
.include $ROOT/cells/limqa_detector.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
xref iref vdd 0 limqa_reference
xbias iref 0 0 0 ib_det vdd 0 limqa_bias
xdet vdd vdd 0 0 0 det ib_det vdd 0 limqa_detector

.control
save v(xdet.nbias) @m.xdet.xmnb.msky130_fd_pr__nfet_01v8[id] @m.xdet.xmst.msky130_fd_pr__nfet_01v8[id]
tran 1n 1.5u
meas tran nbias_v find v(xdet.nbias) at=1.5u
let loop_current = @m.xdet.xmnb.msky130_fd_pr__nfet_01v8[id]
let kick_current = @m.xdet.xmst.msky130_fd_pr__nfet_01v8[id]
meas tran loop_ua find loop_current at=1.5u
meas tran kick_na find kick_current at=1.5u
let loop_ua_after_ramp = loop_ua*1e6
let kick_na_after_ramp = kick_na*1e9
echo loop_ua_after_ramp = $&loop_ua_after_ramp
echo kick_na_after_ramp = $&kick_na_after_ramp
.endc
.end
