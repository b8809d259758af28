LIMQA WIDE: AC response at the capacitor code nearest 915 MHz
.include $ROOT/benches/lib/wide_core.spice

vsrc_p src_drive_p 0 dc 0 ac 0.5
vsrc_n src_drive_n 0 dc 0 ac 0.5 180
rsrc_p src_drive_p src_p 50
rsrc_n src_drive_n src_n 50
.option klu pivrel=1

.control
ac lin 2081 700e6 1220e6
let gain = mag(v(out_p)-v(out_n))/mag(v(in_p)-v(in_n))
let peak = vecmax(gain)
let edge = peak/sqrt(2)
meas ac f_low when gain=$&edge rise=1
meas ac f_high when gain=$&edge fall=last
let bw_mhz = (f_high - f_low)/1e6
let gain_db = db(peak)
echo bw_mhz = $&bw_mhz
echo gain_db = $&gain_db
.endc
.end
