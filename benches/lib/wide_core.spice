* Core on its board in WIDE, with the capacitor code set nearest 915 MHz
.include $ROOT/cells/limqa_bias.spice
.include $ROOT/cells/limqa_gain.spice
.include $ROOT/cells/limqa_negm.spice
.include $ROOT/cells/limqa_capbank.spice
.include $ROOT/cells/limqa_buffer.spice
.include $ROOT/cells/limqa_detector.spice
.include $ROOT/cells/limqa_core.spice
.include $ROOT/benches/lib/board.spice
.include $ROOT/benches/lib/reference.spice

xcore vdd 0 in_p in_n tank_p tank_n out_p out_n iref
+ tail4 tail3 tail2 tail1 tail0 cap3 cap2 cap1 cap0 det_en az cmp det limqa_core
xboard src_p src_n in_p in_n tank_p tank_n out_p out_n vdd 0 limqa_board

vsup vdd 0 {vdd}
xreference iref vdd 0 limqa_reference

* WIDE after calibration: tail off, detector off
vlow low_drive 0 0
rtail4 low_drive tail4 1k
rtail3 low_drive tail3 1k
rtail2 low_drive tail2 1k
rtail1 low_drive tail1 1k
rtail0 low_drive tail0 1k
rdet_en low_drive det_en 1k
raz low_drive az 1k
rcmp low_drive cmp 1k

* capacitor code from selects that the search below steps
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bcap3 cap3_drive 0 v = {vdd}*v(sel3)
bcap2 cap2_drive 0 v = {vdd}*v(sel2)
bcap1 cap1_drive 0 v = {vdd}*v(sel1)
bcap0 cap0_drive 0 v = {vdd}*v(sel0)
rcap3 cap3_drive cap3 1k
rcap2 cap2_drive cap2 1k
rcap1 cap1_drive cap1 1k
rcap0 cap0_drive cap0 1k

* The centre is taken as the geometric mean of the -3 dB points, which the
* match's slope moves less than the peak.
.control
* Vectors live in the plot of the analysis that made them, so the best code
* so far is kept in shell variables.
set best_error = 1
set best_code = -1
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vsel3 dc = $b3
        alter vsel2 dc = $b2
        alter vsel1 dc = $b1
        alter vsel0 dc = $b0
        ac lin 521 700e6 1220e6
        let gain = mag(v(out_p)-v(out_n))/mag(v(in_p)-v(in_n))
        let edge = vecmax(gain)/sqrt(2)
        meas ac f_low when gain=$&edge rise=1
        meas ac f_high when gain=$&edge fall=last
        let centre = sqrt(f_low*f_high)
        let centre_error = abs(centre/915e6 - 1)
        if centre_error < $best_error
          set best_error = $&centre_error
          let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
          set best_code = $&code
          set f_centre = $&centre
          set best3 = $b3
          set best2 = $b2
          set best1 = $b1
          set best0 = $b0
        end
      end
    end
  end
end
alter vsel3 dc = $best3
alter vsel2 dc = $best2
alter vsel1 dc = $best1
alter vsel0 dc = $best0
echo cap_code = $best_code
.endc
