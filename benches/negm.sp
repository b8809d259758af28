LIMQA negative-gm cell: differential conductance step per tail code at 915 MHz
.include $ROOT/cells/limqa_negm.spice

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* tank nets held at vdd, driven by a differential test current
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

* codes 0 to 16; an entry left at 1 marks a failed run
let conductance = 0*vector(17) + 1
let code = 0
while code < 17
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

  ac lin 1 915meg 915meg
  let g = real(1/(v(tank_p) - v(tank_n)))
  set acplot = $curplot
  setplot $store
  let conductance[code] = {$acplot}.g
  destroy $acplot
  let code = code + 1
end

let valid = 1
let code = 0
while code < 17
  if conductance[code] > 0.5
    let valid = 0
  end
  let code = code + 1
end

* one line per step, code k to k+1
if valid = 1
  let code = 0
  while code < 16
    let step = 1e6*(conductance[code] - conductance[code + 1])
    echo step_us = $&step
    let code = code + 1
  end
  let gmn_code16 = 1e6*(conductance[0] - conductance[16])
  echo negm: conductance removed from code 0 to 16 is $&gmn_code16 uS
end
.endc
.end
