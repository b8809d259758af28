* limqa_capbank switch bias after a supply ramp

.include $ROOT/cells/limqa_capbank.spice
.include $ROOT/benches/lib/coil.spice

vsupply vdd 0 pwl(0 0 10u {vdd})

* bits on: drivers follow the supply through 1 kOhm
edrive_on drive_on 0 vdd 0 1
rbit_on0 drive_on cap_on0 1k
rbit_on1 drive_on cap_on1 1k
rbit_on2 drive_on cap_on2 1k
rbit_on3 drive_on cap_on3 1k
xcoil_on on_p on_n vdd limqa_coil
cload_on_p on_p 0 0.25p
cload_on_n on_n 0 0.25p
xbank_on on_p on_n cap_on3 cap_on2 cap_on1 cap_on0 vdd 0 limqa_capbank

* bits off: drivers held at ground through 1 kOhm
edrive_off drive_off 0 vdd 0 0
rbit_off0 drive_off cap_off0 1k
rbit_off1 drive_off cap_off1 1k
rbit_off2 drive_off cap_off2 1k
rbit_off3 drive_off cap_off3 1k
xcoil_off off_p off_n vdd limqa_coil
cload_off_p off_p 0 0.25p
cload_off_n off_n 0 0.25p
xbank_off off_p off_n cap_off3 cap_off2 cap_off1 cap_off0 vdd 0 limqa_capbank

* switch Vgs 1 us after the ramp ends
.control
tran 10n 11u 0 20n
let gate_source_on0 = v(xbank_on.gate0)-v(xbank_on.node_a0)
meas tran vgs_on_bit0 find gate_source_on0 at=11u
let gate_source_on1 = v(xbank_on.gate1)-v(xbank_on.node_a1)
meas tran vgs_on_bit1 find gate_source_on1 at=11u
let gate_source_on2 = v(xbank_on.gate2)-v(xbank_on.node_a2)
meas tran vgs_on_bit2 find gate_source_on2 at=11u
let gate_source_on3 = v(xbank_on.gate3)-v(xbank_on.node_a3)
meas tran vgs_on_bit3 find gate_source_on3 at=11u
let gate_source_off0 = v(xbank_off.gate0)-v(xbank_off.node_a0)
meas tran vgs_off_bit0 find gate_source_off0 at=11u
let gate_source_off1 = v(xbank_off.gate1)-v(xbank_off.node_a1)
meas tran vgs_off_bit1 find gate_source_off1 at=11u
let gate_source_off2 = v(xbank_off.gate2)-v(xbank_off.node_a2)
meas tran vgs_off_bit2 find gate_source_off2 at=11u
let gate_source_off3 = v(xbank_off.gate3)-v(xbank_off.node_a3)
meas tran vgs_off_bit3 find gate_source_off3 at=11u
meas tran off_level find v(xbank_off.off_level) at=11u
.endc
.end
