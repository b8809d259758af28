limqa_detector threshold against a ramped 915 MHz tank envelope
.include $ROOT/cells/limqa_detector.spice
.include $ROOT/benches/lib/coil.spice

vsupply vdd 0 {vdd}
iref vdd ibias 10u

* tank, tuned to 915 MHz with the detector's own load
xcoil tank_p tank_n vdd limqa_coil
ctank_p tank_p 0 2.23p
ctank_n tank_n 0 2.23p

* tone: the source amplitude ramps from 0.5 us, about 2 to 40 mV differential at the tank
venv env 0 pwl(0 0 0.5u 0 0.501u 11m 2.5u 230m)
bsrc_p src_p 0 v = {vdd} + v(env)*sin(2*pi*915e6*time)
bsrc_n src_n 0 v = {vdd} - v(env)*sin(2*pi*915e6*time)
rsrc_p src_p tank_p 20k
rsrc_n src_n tank_n 20k

* As in a calibration: det_en and az rise together, and az lasts two 100 ns cycles.
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src det_en 1k
vaz az_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0)
raz az_src az 1k
cdet det 0 20f

xdet tank_p tank_n det_en az det ibias vdd 0 limqa_detector

.control
set num_threads=1
save v(det) v(tank_p) v(tank_n) v(vdd)
tran 10p 2.6u 0 27p
meas tran supply find v(vdd) at=0.3u
let half = supply/2
let tdet = 0
meas tran tdet when v(det)=$&half rise=1 td=0.45u
if tdet > 0
  let tfrom = tdet - 1.093e-9
  let vtank = v(tank_p) - v(tank_n)
  meas tran top max vtank from=$&tfrom to=$&tdet
  meas tran bottom min vtank from=$&tfrom to=$&tdet
  let threshold_mv = (top - bottom)/2*1000
  echo threshold_mv = $&threshold_mv
end
.endc
.end
