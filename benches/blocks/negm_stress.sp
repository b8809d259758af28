* limqa_negm device voltages under a full tank swing at 915 MHz, per tail code

.include $ROOT/cells/limqa_negm.spice

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* tank nets at vdd +/- 0.75 V peak a side, in antiphase
vtank_p tank_p 0 sin({vdd} 0.75 915meg)
vtank_n tank_n 0 sin({vdd} -0.75 915meg)

* tail bits through 500 ohm; with toggle=1 every bit flips for 100 ns in each 200 ns from 300 ns
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 toggle=0
vbit0 drive0 0 pulse({vdd*bit0} {vdd*(bit0 + toggle*(1 - 2*bit0))} 300n 100p 100p 100n 200n)
vbit1 drive1 0 pulse({vdd*bit1} {vdd*(bit1 + toggle*(1 - 2*bit1))} 300n 100p 100p 100n 200n)
vbit2 drive2 0 pulse({vdd*bit2} {vdd*(bit2 + toggle*(1 - 2*bit2))} 300n 100p 100p 100n 200n)
vbit3 drive3 0 pulse({vdd*bit3} {vdd*(bit3 + toggle*(1 - 2*bit3))} 300n 100p 100p 100n 200n)
vbit4 drive4 0 pulse({vdd*bit4} {vdd*(bit4 + toggle*(1 - 2*bit4))} 300n 100p 100p 100n 200n)
rbit0 drive0 tail0 500
rbit1 drive1 tail1 500
rbit2 drive2 tail2 500
rbit3 drive3 tail3 500
rbit4 drive4 tail4 500

xnegm tank_p tank_n tail4 tail3 tail2 tail1 tail0 ibias vdd 0 limqa_negm

.control
set noaskquit
setplot new
set store = $curplot
let worst_gs = 0
let worst_gd = 0
let worst_ds = 0
let failed = 0

* headroom at code 31, the operating point taking the tank at vdd
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
reset
op
let tail_margin = 10
foreach slice 0 1 2 3 4
  let cascode_vds = @m.xnegm.xcascode{$slice}.msky130_fd_pr__nfet_01v8[vds]
  let cascode_vdsat = @m.xnegm.xcascode{$slice}.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_vds = @m.xnegm.xu{$slice}_0.xtail.msky130_fd_pr__nfet_01v8[vds]
  let tail_vdsat = @m.xnegm.xu{$slice}_0.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_id = 1e6*@m.xnegm.xu{$slice}_0.xtail.msky130_fd_pr__nfet_01v8[id]
  let switch_drop = 1e3*@m.xnegm.xswitch{$slice}.msky130_fd_pr__nfet_01v8[vds]
  let x = tail_vds - tail_vdsat
  let tail_margin = (tail_margin + x - abs(tail_margin - x))/2
  echo slice $slice: unit tail $&tail_id uA, tail vds $&tail_vds V (vdsat $&tail_vdsat V), cascode vds $&cascode_vds V (vdsat $&cascode_vdsat V), switch drop $&switch_drop mV
end
if tail_margin < 10
  let tail_headroom_v = tail_margin
  print tail_headroom_v
end
set opplot = $curplot
setplot $store
destroy $opplot

* 47 stands for code 15 stepping to 16 and back, every slice switching at each step
foreach code 0 15 16 31 47
  let toggle = floor($code/32)
  let bits = $code - 32*toggle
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
  alterparam toggle = $&toggle
  reset

  * Off slices' floating nodes settle over a few hundred ns, so only the last 400 ns count.
  tran 25p 1u 0 25p
  strcmp same $curplot $store
  if $same = 0
    let failed = 1
  else
    let after = time gt 600n
    let late = time gt 800n

    * Running maxima use max(a, b) = (a + b + |a - b|)/2, as ngspice has no two-argument max.
    let gs_max = 0
    let gd_max = 0
    let ds_max = 0

    * reference diode
    let x = vecmax(after*abs(v(ibias)))
    let gs_max = (gs_max + x + abs(gs_max - x))/2
    let ds_max = (ds_max + x + abs(ds_max - x))/2

    foreach slice 0 1 2 3 4
      let common = v(xnegm.common$slice)
      let clamp = v(xnegm.clamp$slice)
      let sink = v(xnegm.sink$slice)
      let gate = v(tail$slice)

      * pair: gate and drain on the tank, source on common
      let x = vecmax(after*abs(v(tank_p) - common))
      let gs_max = (gs_max + x + abs(gs_max - x))/2
      let ds_max = (ds_max + x + abs(ds_max - x))/2
      let x = vecmax(after*abs(v(tank_n) - common))
      let gs_max = (gs_max + x + abs(gs_max - x))/2
      let ds_max = (ds_max + x + abs(ds_max - x))/2
      let x = vecmax(after*abs(v(tank_p) - v(tank_n)))
      let gd_max = (gd_max + x + abs(gd_max - x))/2

      * cascode
      let x = vecmax(after*abs(v(vdd) - clamp))
      let gs_max = (gs_max + x + abs(gs_max - x))/2
      let x = vecmax(after*abs(v(vdd) - common))
      let gd_max = (gd_max + x + abs(gd_max - x))/2
      let x = vecmax(after*abs(common - clamp))
      let ds_max = (ds_max + x + abs(ds_max - x))/2

      * switch
      let x = vecmax(after*abs(gate - sink))
      let gs_max = (gs_max + x + abs(gs_max - x))/2
      let x = vecmax(after*abs(gate - clamp))
      let gd_max = (gd_max + x + abs(gd_max - x))/2
      let x = vecmax(after*abs(clamp - sink))
      let ds_max = (ds_max + x + abs(ds_max - x))/2

      * tail
      let x = vecmax(after*abs(v(ibias)))
      let gs_max = (gs_max + x + abs(gs_max - x))/2
      let x = vecmax(after*abs(v(ibias) - sink))
      let gd_max = (gd_max + x + abs(gd_max - x))/2
      let x = vecmax(after*abs(sink))
      let ds_max = (ds_max + x + abs(ds_max - x))/2

      let common_peak = vecmax(after*common)
      let clamp_peak = vecmax(after*clamp)
      let clamp_late = vecmax(late*clamp)
      echo code $code slice $slice: common peak $&common_peak V, clamp peak $&clamp_peak V, $&clamp_late V in the last 200 ns
    end
    echo code $code: largest vgs $&gs_max V, vgd $&gd_max V, vds $&ds_max V
    let x = {$store}.worst_gs
    let {$store}.worst_gs = (x + gs_max + abs(x - gs_max))/2
    let x = {$store}.worst_gd
    let {$store}.worst_gd = (x + gd_max + abs(x - gd_max))/2
    let x = {$store}.worst_ds
    let {$store}.worst_ds = (x + ds_max + abs(x - ds_max))/2
    set tranplot = $curplot
    setplot $store
    destroy $tranplot
  end
end

if failed = 0
  let x = (worst_gs + worst_gd + abs(worst_gs - worst_gd))/2
  let stress_v = (x + worst_ds + abs(x - worst_ds))/2
  print worst_gs worst_gd worst_ds
  print stress_v
end
.endc
.end
