limqa_detector threshold, held rings after a burst, supply current and compare mode
.include $ROOT/cells/limqa_detector.spice

vsupply vdd 0 {vdd}
vidd vdd vdd_det 0
iref vdd ibias 10u

* The tank nets are driven through 50 ohm a side, far below the detector's own load, so env is
* the differential amplitude on the tank.
* The first run measures the threshold from rest, as a calibration starts: det_en and az rise
* together at 0.2 us, az falls at 0.4 us, and the envelope ramps at 19 mV/us from 0.5 us.
* The second run starts from rest again. Trial A: det_en and az rise at 0.2 us, az falls at
* 0.4 us with a 60 ns burst of 36 mV, then the ring holds 18 mV. Trial B: az again at 1.6 us,
* the same burst at 1.8 us, then 6 mV. After a third auto-zero the envelope ramps at 19 mV/us
* from 3.3 us.
* Compare trials from 4.5 us, 0.8 us each: envelope a while az is high, b from the falling
* az edge, det read 0.3 us later. The last trial holds 12 mV across the edge, then ramps
* down by 5%, up to +5% and down again.
venv env_main 0 pwl(0 0 0.4u 0 0.401u 36m 0.46u 36m 0.465u 18m 1.6u 18m 1.62u 0
+ 1.8u 0 1.801u 36m 1.86u 36m 1.865u 6m 3.0u 6m 3.02u 0
+ 3.3u 0 3.301u 2m 4.5u 24.8m
+ 4.501u 2.6m 4.8u 2.6m 4.801u 1.7m
+ 5.3u 1.7m 5.301u 1.7m 5.6u 1.7m 5.601u 2.6m
+ 6.1u 2.6m 6.101u 7.5m 6.4u 7.5m 6.401u 5m
+ 6.9u 5m 6.901u 5m 7.2u 5m 7.201u 7.5m
+ 7.7u 7.5m 7.701u 12m 8.0u 12m 8.001u 12.18m
+ 8.5u 12.18m 8.501u 12m 8.8u 12m 8.801u 11.82m
+ 9.3u 11.82m 9.301u 12m 9.63u 12m 9.78u 11.4m 10.08u 12.6m 10.38u 11.4m)

* the first run's envelope and auto-zero
.param first=1
venv_first env_first 0 pwl(0 0 0.5u 0 0.501u 2m 2.1u 32.4m)
benv env 0 v = first*v(env_first) + (1 - first)*v(env_main)
btank_p drive_p 0 v = {vdd} + 0.5*v(env)*sin(2*pi*915e6*time)
btank_n drive_n 0 v = {vdd} - 0.5*v(env)*sin(2*pi*915e6*time)
* zero in the transient, and the differential drive of the AC and noise runs
vac_p drive_p feed_p dc 0 ac 0.5
vac_n drive_n feed_n dc 0 ac 0.5 180
rtank_p feed_p tank_p 50
rtank_n feed_n tank_n 50

* Calibration timing at 10 MHz. The DC values hold det_en, az and cmp high for the noise run,
* while the transient starts from the waveforms' values at zero.
ven en_src 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src det_en 1k
vaz az_main 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0
+ 1.6u 0 1.601u {vdd} 1.8u {vdd} 1.801u 0
+ 3.0u 0 3.001u {vdd} 3.2u {vdd} 3.201u 0
+ 4.5u 0 4.501u {vdd} 4.8u {vdd} 4.801u 0 5.3u 0 5.301u {vdd} 5.6u {vdd} 5.601u 0
+ 6.1u 0 6.101u {vdd} 6.4u {vdd} 6.401u 0 6.9u 0 6.901u {vdd} 7.2u {vdd} 7.201u 0
+ 7.7u 0 7.701u {vdd} 8.0u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 8.8u {vdd} 8.801u 0
+ 9.3u 0 9.301u {vdd} 9.6u {vdd} 9.601u 0)
vaz_first az_first 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd} 0.4u {vdd} 0.401u 0)
baz az_src 0 v = first*v(az_first) + (1 - first)*v(az_main)
raz az_src az 1k
* compare mode from the rising az edge of the first compare trial
vcmp cmp_src 0 dc {vdd} pwl(0 0 4.5u 0 4.501u {vdd})
rcmp cmp_src cmp 1k
cdet det 0 20f

xdet tank_p tank_n det_en az cmp det ibias vdd_det 0 limqa_detector

.control
set num_threads=1
save v(vdd) v(det) v(tank_p) v(tank_n) i(vidd) v(xdet.out2_p) v(xdet.out2_n) v(xdet.rect) v(xdet.sense) v(xdet.amp1)

* threshold from rest, the tank amplitude over the last cycle before det rises
tran 10p 2.1u 0 27p
meas tran supply find v(vdd) at=0.1u
let half = supply/2
let tdet = 0
meas tran tdet when v(det)=$&half rise=1 td=0.5u
if tdet > 0.5e-6
  let tfrom = tdet - 1.093e-9
  let vtank = v(tank_p) - v(tank_n)
  meas tran top max vtank from=$&tfrom to=$&tdet
  meas tran bottom min vtank from=$&tfrom to=$&tdet
  let threshold_mv = (top - bottom)/2*1000
  echo threshold_mv = $&threshold_mv
end

alterparam first = 0
reset
tran 10p 10.38u 0 27p
meas tran supply find v(vdd) at=0.1u
let half = supply/2
let cycle = 1/915e6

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

* compare decisions against b > a, read 0.3 us after the falling az edge
compose env_a values 2.6m 1.7m 7.5m 5m 12m 12m
compose env_b values 1.7m 2.6m 5m 7.5m 12.18m 11.82m
let trial = 0
let decided = 0
let compare_wrong = 0
foreach name ss_down ss_up wide_down wide_up fine_up fine_down
  let tread = 4.8e-6 + trial*0.8e-6 + 0.3e-6
  let det_read = -10
  meas tran det_read find v(det) at=$&tread
  if det_read > -1
    let high = det_read gt half
    let expected = env_b[trial] gt env_a[trial]
    let compare_wrong = compare_wrong + (high ne expected)
    let decided = decided + 1
    echo compare_$name = $&high
  end
  let trial = trial + 1
end
if decided = 6
  echo compare_wrong = $&compare_wrong
end

* rect steps of the fine and wide trials, each cycle-averaged at the edge and at the read
let rect_fine = -1
let rect_wide = -1
foreach edge 8.0 7.2
  let tedge = $edge*1e-6 - 1e-9
  let tread = tedge + 0.3e-6
  let tedge_from = tedge - cycle
  let tread_from = tread - cycle
  meas tran rect_edge avg v(xdet.rect) from=$&tedge_from to=$&tedge
  meas tran rect_read avg v(xdet.rect) from=$&tread_from to=$&tread
  if $edge = 8.0
    let rect_fine = (rect_read - rect_edge)*1e6
  else
    let rect_wide = (rect_read - rect_edge)*1e6
  end
end
if rect_fine > 0
  echo compare_fine_rect_uv = $&rect_fine
end
if rect_wide > 0
  echo compare_wide_rect_uv = $&rect_wide
end

* Injection: the step of sense against rect across the last trial's falling az edge, read
* 20 ns after it, before the first stage has moved far enough to pull sense through its
* gate-drain capacitance.
let tedge = 9.6e-6
let tedge_from = tedge - cycle
let tafter = tedge + 20e-9
let tafter_from = tafter - cycle
meas tran sense_edge avg v(xdet.sense) from=$&tedge_from to=$&tedge
meas tran rect_edge avg v(xdet.rect) from=$&tedge_from to=$&tedge
meas tran sense_after avg v(xdet.sense) from=$&tafter_from to=$&tafter
meas tran rect_after avg v(xdet.rect) from=$&tafter_from to=$&tafter
let injection = ((sense_after - sense_edge) - (rect_after - rect_edge))*1e6
echo compare_injection_uv = $&injection

* Whole residual from the ramp: the mean of the rect levels where the first stage's output
* crosses its auto-zeroed level going down and going up, less the level held at the edge. The
* mean cancels the first stage's delay on the ramp.
meas tran amp1_edge avg v(xdet.amp1) from=$&tedge_from to=$&tedge
meas tran up_low min v(xdet.amp1) from=9.78u to=10.08u
meas tran up_high max v(xdet.amp1) from=9.78u to=10.08u
meas tran down_low min v(xdet.amp1) from=10.08u to=10.38u
meas tran down_high max v(xdet.amp1) from=10.08u to=10.38u
let ramp_read = 0
let crossed = (up_low lt amp1_edge) and (up_high gt amp1_edge) and (down_low lt amp1_edge) and (down_high gt amp1_edge)
if crossed
  meas tran tdown when v(xdet.amp1)=$&amp1_edge cross=1 td=9.78u
  meas tran tup when v(xdet.amp1)=$&amp1_edge cross=1 td=10.08u
  let tdown_from = tdown - cycle
  let tup_from = tup - cycle
  meas tran rect_down avg v(xdet.rect) from=$&tdown_from to=$&tdown
  meas tran rect_up avg v(xdet.rect) from=$&tup_from to=$&tup
  let offset = ((rect_down + rect_up)/2 - rect_edge)*1e6 - injection
  echo compare_offset_uv = $&offset
  let ramp_read = 1
end

* preamplifier gain from the tank nets to out2, at the bias of the quiet preamplifier
ac lin 1 915meg 915meg
let preamp_gain_db = db((v(xdet.out2_p) - v(xdet.out2_n))/(v(tank_p) - v(tank_n)))
echo preamp_gain_db = $&preamp_gain_db
ac lin 1 100meg 100meg
let preamp_gain_100m_db = db((v(xdet.out2_p) - v(xdet.out2_n))/(v(tank_p) - v(tank_n)))
echo preamp_gain_100m_db = $&preamp_gain_100m_db

* Noise of the charge held on sense (sense against rect) when az falls, with the loop closed.
* The auto-zero cancels what changes slower than a trial, so the band starts at 1 MHz.
delete all
noise v(xdet.sense, xdet.rect) vac_p dec 20 1meg 20g
let noise_uv = onoise_total*1e6
echo compare_noise_uv = $&noise_uv
if tran2.ramp_read = 1
  let residual = abs(tran2.injection) + abs(tran2.offset) + noise_uv
  echo compare_residual_uv = $&residual
end
.endc
.end
