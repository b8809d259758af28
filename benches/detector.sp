limqa_detector threshold, held rings after a burst, and supply current
.include $ROOT/cells/limqa_detector.spice

vsupply vdd 0 {vdd}
vidd vdd vdd_det 0
iref vdd ibias 10u

* The tank nets are driven through 50 ohm a side, far below the detector's own load, so env is
* the differential amplitude on the tank.
* Trial A: det_en and az rise at 0.2 us, az falls at 0.4 us with a 60 ns burst of 36 mV,
* then the ring holds 18 mV. Trial B: az again at 1.6 us, the same burst at 1.8 us, then
* 6 mV. After a third auto-zero the envelope ramps at 19 mV/us from 3.3 us.
venv env 0 pwl(0 0 0.4u 0 0.401u 36m 0.46u 36m 0.465u 18m 1.6u 18m 1.62u 0
+ 1.8u 0 1.801u 36m 1.86u 36m 1.865u 6m 3.0u 6m 3.02u 0
+ 3.3u 0 3.301u 2m 4.5u 24.8m)
btank_p drive_p 0 v = {vdd} + 0.5*v(env)*sin(2*pi*915e6*time)
btank_n drive_n 0 v = {vdd} - 0.5*v(env)*sin(2*pi*915e6*time)
* zero in the transient, and the differential drive of the AC run
vac_p drive_p feed_p dc 0 ac 0.5
vac_n drive_n feed_n dc 0 ac 0.5 180
rtank_p feed_p tank_p 50
rtank_n feed_n tank_n 50

* calibration timing at 10 MHz
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src det_en 1k
vaz az_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0
+ 1.6u 0 1.601u {vdd} 1.8u {vdd} 1.801u 0
+ 3.0u 0 3.001u {vdd} 3.2u {vdd} 3.201u 0)
raz az_src az 1k
cdet det 0 20f

xdet tank_p tank_n det_en az det ibias vdd_det 0 limqa_detector

.control
set num_threads=1
save v(vdd) v(det) v(tank_p) v(tank_n) i(vidd) v(xdet.out2_p) v(xdet.out2_n)
tran 10p 4.5u 0 27p
meas tran supply find v(vdd) at=0.1u
let half = supply/2

* decisions, 1.0 us after each burst starts
let det_a = -1
let det_b = -1
meas tran det_a find v(det) at=1.4u
meas tran det_b find v(det) at=2.8u
if det_a >= 0
  let hold_high = det_a gt half
  echo hold_high = $&hold_high
end
if det_b >= 0
  let hold_low = det_b gt half
  echo hold_low = $&hold_low
end

* quiet window after the third auto-zero
let supply_current = -1
meas tran supply_current avg i(vidd) from=3.22u to=3.3u
if supply_current >= 0
  let idd_ua = supply_current*1e6
  echo idd_ua = $&idd_ua
end

* threshold: the tank amplitude over the last cycle before det rises
let tdet = 0
meas tran tdet when v(det)=$&half rise=1 td=3.3u
if tdet > 3.3e-6
  let tfrom = tdet - 1.093e-9
  let vtank = v(tank_p) - v(tank_n)
  meas tran top max vtank from=$&tfrom to=$&tdet
  meas tran bottom min vtank from=$&tfrom to=$&tdet
  let threshold_mv = (top - bottom)/2*1000
  echo threshold_mv = $&threshold_mv
end

* preamplifier gain from the tank nets to out2, at the bias of the quiet preamplifier
ac lin 1 915meg 915meg
let preamp_gain_db = db((v(xdet.out2_p) - v(xdet.out2_n))/(v(tank_p) - v(tank_n)))
echo preamp_gain_db = $&preamp_gain_db
ac lin 1 100meg 100meg
let preamp_gain_100m_db = db((v(xdet.out2_p) - v(xdet.out2_n))/(v(tank_p) - v(tank_n)))
echo preamp_gain_100m_db = $&preamp_gain_100m_db
.endc
.end
