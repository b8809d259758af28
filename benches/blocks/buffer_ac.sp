LIMQA buffer: gain, tank loading and output DC at 915 MHz
.include $ROOT/cells/limqa_buffer.spice

vsupply vdd 0 {vdd}
ibias vdd bias 10u

* tank drive through 100 ohm per side, DC at vdd as through the coil
vdrive_p drive_p vdd dc 0 ac 0.5
vdrive_n drive_n vdd dc 0 ac 0.5 180
rdrive_p drive_p tank_p 100
rdrive_n drive_n tank_n 100

xbuffer tank_p tank_n out_p out_n bias vdd 0 limqa_buffer

* mixer input
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
op
strcmp failed $curplot op1
if $failed = 0
  let out_dc = v(out_p)
  let id_side = @m.xbuffer.xm_follower_p.msky130_fd_pr__nfet_01v8[id]
  let gm_side = @m.xbuffer.xm_follower_p.msky130_fd_pr__nfet_01v8[gm]
  let cgs_side = -@m.xbuffer.xm_follower_p.msky130_fd_pr__nfet_01v8[cgs]
  let idd_buffer_ma = -1e3 * i(vsupply)
  print out_dc id_side gm_side cgs_side idd_buffer_ma
end

ac lin 1 915meg 915meg
strcmp failed $curplot ac1
if $failed = 0
  let w = 2 * pi * real(frequency)
  let gain_db = db(v(out_p,out_n) / v(tank_p,tank_n))
  let y_side = -i(vdrive_p) / v(tank_p)
  let g_in_diff = real(y_side) / 2
  let c_in_side = imag(y_side) / w
  print gain_db g_in_diff c_in_side
end
.endc
.end
