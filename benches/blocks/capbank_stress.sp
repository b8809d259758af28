* limqa_capbank device voltages under full tank swing

.include $ROOT/cells/limqa_capbank.spice

.param swing=0.75
vsupply vdd 0 pwl(0 0 200n {vdd})
vground ground 0 0

* tank nets at vdd with 0.75 V peak a side in antiphase, faded in after start-up
bswing_p tank_p 0 v = v(vdd) + {swing}*min(max((time-1.2u)/200n, 0), 1)*sin(2*pi*915meg*time)
bswing_n tank_n 0 v = v(vdd) - {swing}*min(max((time-1.2u)/200n, 0), 1)*sin(2*pi*915meg*time)

* code 0
rcode0_3 ground code0_cap3 1k
rcode0_2 ground code0_cap2 1k
rcode0_1 ground code0_cap1 1k
rcode0_0 ground code0_cap0 1k
xcode0 tank_p tank_n code0_cap3 code0_cap2 code0_cap1 code0_cap0 vdd ground limqa_capbank

* code 15
rcode15_3 vdd code15_cap3 1k
rcode15_2 vdd code15_cap2 1k
rcode15_1 vdd code15_cap1 1k
rcode15_0 vdd code15_cap0 1k
xcode15 tank_p tank_n code15_cap3 code15_cap2 code15_cap1 code15_cap0 vdd ground limqa_capbank

* code 10
rcode10_3 vdd code10_cap3 1k
rcode10_2 ground code10_cap2 1k
rcode10_1 vdd code10_cap1 1k
rcode10_0 ground code10_cap0 1k
xcode10 tank_p tank_n code10_cap3 code10_cap2 code10_cap1 code10_cap0 vdd ground limqa_capbank

.option method=trap
.control
set noaskquit
set numdgt=6
tran 27p 2.2u 0 27p

* every device of every bit, from 1 us after the supply ramp
let late = time gt 1.2e-6
let worst_gs = 0
let worst_gd = 0
let worst_ds = 0
let worst_switch = 0
let worst_drive = 0
let swing_pp = vecmax((v(tank_p) - v(tank_n))*late) - vecmin((v(tank_p) - v(tank_n))*late)
foreach bank code0 code15 code10
  set cell = x{$bank}
  foreach bit 0 1 2 3
    foreach device 1 2 3 4 5 6 7
      if $device = 1
        set name = buffer_p
        set drain = {$cell}.cap_b{$bit}
        set gate = {$bank}_cap{$bit}
        set source = {$cell}.rail
      end
      if $device = 2
        set name = buffer_n
        set drain = {$cell}.cap_b{$bit}
        set gate = {$bank}_cap{$bit}
        set source = {$cell}.foot
      end
      if $device = 3
        set name = driver_p
        set drain = {$cell}.gate{$bit}
        set gate = {$cell}.cap_b{$bit}
        set source = {$cell}.rail
      end
      if $device = 4
        set name = driver_n
        set drain = {$cell}.gate{$bit}
        set gate = {$cell}.cap_b{$bit}
        set source = ground
      end
      if $device = 5
        set name = level_p
        set drain = {$cell}.level{$bit}
        set gate = {$cell}.gate{$bit}
        set source = {$cell}.off_level
      end
      if $device = 6
        set name = level_n
        set drain = {$cell}.level{$bit}
        set gate = {$cell}.gate{$bit}
        set source = ground
      end
      if $device = 7
        set name = switch
        set drain = {$cell}.node_a{$bit}
        set gate = {$cell}.gate{$bit}
        set source = {$cell}.node_b{$bit}
      end
      let gs = vecmax(abs(v($gate) - v($source))*late)
      let gd = vecmax(abs(v($gate) - v($drain))*late)
      let ds = vecmax(abs(v($drain) - v($source))*late)
      if gs > worst_gs
        let worst_gs = gs
        set where_gs = "$bank bit $bit $name"
      end
      if gd > worst_gd
        let worst_gd = gd
        set where_gd = "$bank bit $bit $name"
      end
      if ds > worst_ds
        let worst_ds = ds
        set where_ds = "$bank bit $bit $name"
      end
      let largest = max(gs, max(gd, ds))
      if $device = 7
        let worst_switch = max(worst_switch, largest)
      end
      if $device >= 3
        if $device <= 6
          let worst_drive = max(worst_drive, largest)
        end
      end
    end
  end
end

* switch nodes: lowest and highest under swing, all bits
let off_low = 10
let off_high = -10
let on_low = 10
foreach bit 0 1 2 3
  let low_a = vecmin(v(xcode0.node_a$bit) + 10*(1 - late))
  let low_b = vecmin(v(xcode0.node_b$bit) + 10*(1 - late))
  let high_a = vecmax(v(xcode0.node_a$bit)*late)
  let high_b = vecmax(v(xcode0.node_b$bit)*late)
  let off_low = min(off_low, min(low_a, low_b))
  let off_high = max(off_high, max(high_a, high_b))
  let low_on = vecmin(v(xcode15.node_a$bit) + 10*(1 - late))
  let on_low = min(on_low, low_on)
end

echo "largest gs: $where_gs"
echo "largest gd: $where_gd"
echo "largest ds: $where_ds"
echo "swing_pp_v = $&swing_pp"
echo "stress_vgs = $&worst_gs"
echo "stress_vgd = $&worst_gd"
echo "stress_vds = $&worst_ds"
echo "stress_switch_v = $&worst_switch"
echo "stress_drive_v = $&worst_drive"
echo "off_node_low_v = $&off_low"
echo "off_node_high_v = $&off_high"
echo "on_node_low_v = $&on_low"
.endc
.end
