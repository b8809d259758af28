limqa_detector bias start-up on a 0.5 us supply ramp, reference rising with the supply
.include $ROOT/benches/lib/reference.spice
.include $ROOT/cells/limqa_bias.spice
.include $ROOT/cells/limqa_detector.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
xref iref vdd 0 limqa_reference

* wired as in limqa_core, with the other blocks' bias outputs grounded
xbias iref 0 0 0 ib_det vdd 0 limqa_bias

* det_en and az low, as after a calibration
xdet vdd vdd 0 0 0 det ib_det vdd 0 limqa_detector
cdet det 0 5f

.control
set num_threads=1
save v(vdd) v(xdet.degen) v(xdet.nbias)
tran 1n 5u 0 1n

* The loop current is xmnb's, read as the voltage across xrdegen.
let final = -1
let bias_final = -1
meas tran final find v(xdet.degen) at=4.99u
meas tran bias_final find v(xdet.nbias) at=4.99u
if bias_final > 0.5
  let level = 0.9*final
  let cross_time = -1
  meas tran cross_time when v(xdet.degen)=$&level cross=last
  if cross_time > 0
    let late = cross_time - 0.5e-6
    * a loop already at 90% when the ramp ends reads 0
    if late < 0
      let late = 0
    end
    let detector_ready_us = late*1e6
    echo detector_ready_us = $&detector_ready_us
  end
end
.endc
.end
