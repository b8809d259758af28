* limqa_capbank tuning sweep on the tank coil

.include $ROOT/cells/limqa_capbank.spice
.include $ROOT/benches/lib/coil.spice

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

* tank with the coil and 0.25 pF a side for the other blocks and wiring
xcoil tank_p tank_n vdd limqa_coil
cload_p tank_p 0 0.25p
cload_n tank_n 0 0.25p
xbank tank_p tank_n cap3 cap2 cap1 cap0 vdd 0 limqa_capbank
itank tank_n tank_p dc 0 ac 1

* second bank alone for its loss, tank nets held at vdd by large inductors
lbias_p vdd alone_p 1
lbias_n vdd alone_n 1
xalone alone_p alone_n cap3 cap2 cap1 cap0 vdd 0 limqa_capbank
ialone alone_n alone_p dc 0 ac 1

.control
set noaskquit
setplot new
set store = $curplot
* entries left at 1 mark a failed run
let freq = vector(16)
let conductance = 0*vector(16) + 1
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

  * resonance where the tank susceptance crosses zero, by linear interpolation
  ac lin 601 700meg 1300meg
  let susceptance = imag(1/(v(tank_p) - v(tank_n)))
  let count = length(susceptance)
  let fres = 0
  let i = 1
  while i < count
    if susceptance[i-1] < 0
      if susceptance[i] >= 0
        let fres = frequency[i-1] - susceptance[i-1]*(frequency[i] - frequency[i-1])/(susceptance[i] - susceptance[i-1])
        let i = count
      end
    end
    let i = i + 1
  end
  let fres = real(fres)
  set sweepplot = $curplot

  ac lin 1 915meg 915meg
  let g = real(1/(v(alone_p) - v(alone_n)))
  set aloneplot = $curplot

  setplot $store
  let freq[code] = {$sweepplot}.fres
  let conductance[code] = {$aloneplot}.g
  destroy $sweepplot $aloneplot
  let code = code + 1
end

* capacitance step as a share of the tank capacitance at 915 MHz
let valid = 1
let code = 0
while code < 16
  if freq[code] <= 0
    let valid = 0
  end
  if conductance[code] > 0.5
    let valid = 0
  end
  let code = code + 1
end
if valid = 1
  let code = 0
  let step_max = 0
  let step_min = 100
  let best = 0
  let best_error = 100
  while code < 16
    let fmhz = freq[code]/1e6
    echo "freq_mhz_$&code = $&fmhz"
    let error = abs(100*(freq[code]/915e6 - 1))
    if error < best_error
      let best_error = error
      let best = code
    end
    if code < 15
      let step = 100*((915e6/freq[code+1])^2 - (915e6/freq[code])^2)
      echo "step_pct_$&code = $&step"
      if step > step_max
        let step_max = step
      end
      if step < step_min
        let step_min = step
      end
    end
    let code = code + 1
  end
  let span_pct = 100*((915e6/freq[15])^2 - (915e6/freq[0])^2)
  echo "step_max_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "span_pct = $&span_pct"
  echo "code_915 = $&best"
  echo "code_915_error_pct = $&best_error"
  let bank_rey_code0_us = 1e6*conductance[0]
  let bank_rey_code7_us = 1e6*conductance[7]
  let bank_rey_code15_us = 1e6*conductance[15]
  print bank_rey_code0_us bank_rey_code7_us bank_rey_code15_us
end
.endc
.end
