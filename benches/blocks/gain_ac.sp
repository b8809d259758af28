LIMQA gain stage: transconductance and tank loading at 915 MHz
.include $ROOT/cells/limqa_gain.spice

vsupply vdd 0 {vdd}

* transconductance, tank nets held at vdd
ibias_gm vdd bias_gm 10u
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
rdrive_p drive_p couple_p 50
rdrive_n drive_n couple_n 50
ccouple_p couple_p in_gm_p 10n
ccouple_n couple_n in_gm_n 10n
vshort_p tank_gm_p vdd 0
vshort_n tank_gm_n vdd 0
xgm in_gm_p in_gm_n tank_gm_p tank_gm_n bias_gm vdd 0 limqa_gain

* tank admittance, inputs grounded for AC, about 0.45 V peak per side on the tank
ibias_y vdd bias_y 10u
cground_p in_y_p 0 10n
cground_n in_y_n 0 10n
vtank_p tank_drive_p vdd dc 0 ac 0.5 sin(0 0.455 915meg)
vtank_n tank_drive_n vdd dc 0 ac 0.5 180 sin(0 -0.455 915meg)
rtank_p tank_drive_p tank_y_p 10
rtank_n tank_drive_n tank_y_n 10
xy in_y_p in_y_n tank_y_p tank_y_n bias_y vdd 0 limqa_gain

.control
op
strcmp failed $curplot op1
if $failed = 0
  let id_side = @m.xgm.xm_in_p.msky130_fd_pr__nfet_01v8[id]
  let gm_over_id = @m.xgm.xm_in_p.msky130_fd_pr__nfet_01v8[gm] / id_side
  let vds_input = v(xgm.mid_p)
  let vcascode_gate = v(xgm.cascode_gate)
  let vgate = v(in_gm_p)
  let idd_gain_ma = -1e3 * i(vsupply) / 2
  print id_side gm_over_id vds_input vcascode_gate vgate idd_gain_ma
end

* small signal at 915 MHz
ac lin 1 915meg 915meg
strcmp failed $curplot ac1
if $failed = 0
  let w = 2 * pi * real(frequency)
  let gm_side = mag(i(vshort_p) / v(in_gm_p))
  let cin_side = imag(-i(vdrive_p) / v(in_gm_p)) / w
  let y_side = -i(vtank_p) / v(tank_y_p, vdd)
  let g_tank_diff = real(y_side) / 2
  let c_tank_side = imag(y_side) / w
  print gm_side cin_side g_tank_diff c_tank_side
end

* largest device voltage with the tank swinging
tran 5p 10n 0 27p
strcmp failed $curplot tran1
if $failed = 0
  let vds_cascode = abs(v(tank_y_p) - v(xy.mid_p))
  let vgd_cascode = abs(v(tank_y_p) - v(xy.cascode_gate))
  let vgs_cascode = abs(v(xy.cascode_gate) - v(xy.mid_p))
  let vds_input = abs(v(xy.mid_p))
  let vgd_input = abs(v(xy.mid_p) - v(in_y_p))
  let vgs_input = abs(v(in_y_p))
  let stress_v = 0
  foreach name vds_cascode vgd_cascode vgs_cascode vds_input vgd_input vgs_input
    if vecmax($name) > stress_v
      let stress_v = vecmax($name)
    end
  end
  let tank_swing_v = vecmax(v(tank_y_p) - v(vdd))
  print tank_swing_v stress_v
end
.endc
.end
