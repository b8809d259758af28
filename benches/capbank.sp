* limqa_capbank step, capacitance and loss at 915 MHz

.include $ROOT/cells/limqa_capbank.spice

vsupply vdd 0 {vdd}

* cap bits from logic-level sources through 1 kOhm
.param bit0=0 bit1=0 bit2=0 bit3=0
vbit0 drive0 0 {vdd*bit0}
vbit1 drive1 0 {vdd*bit1}
vbit2 drive2 0 {vdd*bit2}
vbit3 drive3 0 {vdd*bit3}
rbit0 drive0 cap0 1k
rbit1 drive1 cap1 1k
rbit2 drive2 cap2 1k
rbit3 drive3 cap3 1k

* tank nets held at vdd by large inductors
lbias_p vdd tank_p 1
lbias_n vdd tank_n 1
xbank tank_p tank_n cap3 cap2 cap1 cap0 vdd 0 limqa_capbank
itest tank_n tank_p dc 0 ac 1

.control
set noaskquit
setplot new
set store = $curplot

* entries left at -1 mark a failed run
let capacitance = 0*vector(16) - 1
let conductance = 0*vector(16) - 1
let code = 0
while code < 16
  let bits = code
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
  reset

  ac lin 1 915meg 915meg
  let admittance = 1/(v(tank_p) - v(tank_n))
  let c_code = imag(admittance)/(2*pi*915e6)
  let g_code = real(admittance)
  set acplot = $curplot
  setplot $store
  let capacitance[code] = {$acplot}.c_code
  let conductance[code] = {$acplot}.g_code
  destroy $acplot
  let code = code + 1
end

let valid = 1
let code = 0
while code < 16
  if capacitance[code] <= 0
    let valid = 0
  end
  if conductance[code] < 0
    let valid = 0
  end
  let code = code + 1
end

* each step as a share of the 1.12 pF tank
if valid = 1
  let code = 0
  while code < 15
    let step = 100*(capacitance[code+1] - capacitance[code])/1.12e-12
    echo "step_pct = $&step"
    let code = code + 1
  end
  let code = 0
  while code < 16
    let loss = 1e6*conductance[code]
    echo "loss_us = $&loss"
    let code = code + 1
  end
  let c_code0_pf = 1e12*capacitance[0]
  let c_code15_pf = 1e12*capacitance[15]
  echo "c_code0_pf = $&c_code0_pf"
  echo "c_code15_pf = $&c_code15_pf"
end
.endc
.end
