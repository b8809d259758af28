LIMQA gain stage: WIDE noise figure at 915 MHz from a 100 ohm source
.include $ROOT/cells/limqa_gain.spice
.include $ROOT/benches/lib/match.spice
.include $ROOT/benches/lib/coil.spice

vsupply vdd 0 {vdd}
ibias vdd bias 10u

* source held at 290 K at every corner
vin source_drive src_n dc 0 ac 1
rsource source_drive src_p 100 temp=16.85
* Noiseless 1 MEG resistors give the floating source a DC path without adding noise.
rreference_p src_p 0 1meg noisy=0
rreference_n src_n 0 1meg noisy=0

xmatch src_p src_n in_p in_n limqa_match
xgain in_p in_n tank_p tank_n bias vdd 0 limqa_gain

* tank: coil, the rest of its capacitance and loss
* Each side carries 2.24 pF less the 31 fF that the gain stage adds itself.
xcoil tank_p tank_n vdd limqa_coil
ctank_p tank_p 0 2.209p
ctank_n tank_n 0 2.209p
rtank tank_p tank_n 3.333k

.control
noise v(tank_p,tank_n) vin lin 1 915meg 915meg 1
setplot noise1
strcmp failed $curplot noise1
if $failed = 0
  let source_noise = onoise_rsource
  let gate_resistor_noise = onoise_r.xgain.xr_gate_p.rbody
  if source_noise > 0
    let nf_db = 20 * log10(onoise_spectrum / source_noise)
    print source_noise gate_resistor_noise onoise_spectrum nf_db
  end
end
.endc
.end
