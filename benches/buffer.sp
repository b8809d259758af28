LIMQA buffer: differential gain into the mixer load at 915 MHz
.include $ROOT/cells/limqa_buffer.spice
.option klu pivrel=1

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* tank nets at vdd, as the coil holds them, with a differential drive
vtank_p tank_p vdd dc 0 ac 0.5
vtank_n tank_n vdd dc 0 ac 0.5 180

* mixer input
cload_p out_p 0 0.25p
cload_n out_n 0 0.25p

xbuffer tank_p tank_n out_p out_n ibias vdd 0 limqa_buffer

.control
set num_threads=1
set noaskquit

op
set opplot = $curplot
let out_dc = v(out_p)
let supply_ua = -1e6*i(vsupply)

ac lin 1 915meg 915meg
let vin = v(tank_p) - v(tank_n)
let vout = v(out_p) - v(out_n)
let gain = mag(vout) / mag(vin)

* The sources' currents leave the tank nets, so the buffer takes their negatives. The
* differential admittance is the half-difference of the pin currents over the drive.
let yin = -(i(vtank_p) - i(vtank_n)) / (2*vin)
let conductance_us = 1e6*real(yin)

* a failed analysis prints nothing
if mag(vin) > 0.5
  if gain > 0
    let gain_db = 20*log10(gain)
    echo gain_db = $&gain_db
    echo input_conductance_us = $&conductance_us
  end
end
let out_dc = {$opplot}.out_dc
let supply_ua = {$opplot}.supply_ua
echo buffer: outputs at $&out_dc V, supply current $&supply_ua uA
.endc
.end
