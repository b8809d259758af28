* limqa_negm differential admittance at 915 MHz against tail code

.include $ROOT/cells/limqa_negm.spice

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* tank nets held at vdd by large inductors, driven by a differential test current
lbias_p vdd tank_p 1
lbias_n vdd tank_n 1
itest tank_n tank_p dc 0 ac 1

* tail bits from logic-level sources through 1 kOhm
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vbit0 drive0 0 {vdd*bit0}
vbit1 drive1 0 {vdd*bit1}
vbit2 drive2 0 {vdd*bit2}
vbit3 drive3 0 {vdd*bit3}
vbit4 drive4 0 {vdd*bit4}
rbit0 drive0 tail0 1k
rbit1 drive1 tail1 1k
rbit2 drive2 tail2 1k
rbit3 drive3 tail3 1k
rbit4 drive4 tail4 1k

xnegm tank_p tank_n tail4 tail3 tail2 tail1 tail0 ibias vdd 0 limqa_negm

.control
set noaskquit
setplot new
set store = $curplot
let omega = 2*pi*915e6
* entries left at 1 mark a failed run
let conductance = 0*vector(32) + 1
let cside = 0*vector(32) + 1
let idd = 0*vector(32) + 1
let itail = 0*vector(32) + 1
let code = 0
while code < 32
  let bits = code
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset

  op
  let supply_current = -i(vsupply) - 10e-6
  let unit_current = @m.xnegm.xu0_0.xtail.msky130_fd_pr__nfet_01v8[id]
  set opplot = $curplot
  ac lin 1 915meg 915meg
  let admittance = 1/(v(tank_p) - v(tank_n))
  let g = real(admittance)
  let c = 2*imag(admittance)/{$store}.omega
  set acplot = $curplot

  setplot $store
  let conductance[code] = {$acplot}.g
  let cside[code] = {$acplot}.c
  let idd[code] = {$opplot}.supply_current
  let itail[code] = {$opplot}.unit_current
  destroy $opplot $acplot
  let code = code + 1
end

let valid = 1
let code = 0
while code < 32
  if conductance[code] > 0.5
    let valid = 0
  end
  if cside[code] > 0.5
    let valid = 0
  end
  if idd[code] > 0.5
    let valid = 0
  end
  let code = code + 1
end
if itail[1] > 0.5
  let valid = 0
end

* step is the conductance removed by one more code
if valid = 1
  let negm_step4_us = 1e6*(conductance[4] - conductance[5])
  let negm_step5_us = 1e6*(conductance[5] - conductance[6])
  let negm_step6_us = 1e6*(conductance[6] - conductance[7])
  let negm_step7_us = 1e6*(conductance[7] - conductance[8])
  let negm_step_mean_us = 1e6*(conductance[4] - conductance[8])/4
  let negm_step_lsb_us = 1e6*(conductance[0] - conductance[1])
  let negm_step_full_us = 1e6*(conductance[0] - conductance[31])/31
  let negm_rey_code0_us = 1e6*conductance[0]
  let negm_rey_code31_us = 1e6*conductance[31]
  let negm_cside_code0_ff = 1e15*cside[0]
  let negm_cside_code8_ff = 1e15*cside[8]
  let negm_cside_code31_ff = 1e15*cside[31]
  let negm_itail_unit_ua = 1e6*itail[1]
  let negm_idd_code31_ua = 1e6*idd[31]
  let negm_itail_mean_ua = 1e6*idd[31]/31

  print negm_step4_us negm_step5_us negm_step6_us negm_step7_us negm_step_mean_us negm_step_lsb_us negm_step_full_us
  print negm_rey_code0_us negm_rey_code31_us
  print negm_cside_code0_ff negm_cside_code8_ff negm_cside_code31_ff
  print negm_itail_unit_ua negm_itail_mean_ua negm_idd_code31_ua
end
.endc
.end
