LIMQA WIDE noise figure at the tank centre, 100 ohm differential source at 290 K
.include $ROOT/benches/lib/wide_core.spice

* source held at 290 K at every corner
vin source_drive src_n dc 0 ac 1
rsource source_drive src_p 100 temp=16.85
* Noiseless 1 MEG resistors give the floating source a DC path without adding noise.
rreference_p src_p 0 1meg noisy=0
rreference_n src_n 0 1meg noisy=0

.control
noise v(out_p,out_n) vin lin 1 $f_centre $f_centre 1
let source_noise = onoise_rsource
let nf_db = 20*log10(onoise_spectrum/source_noise)
echo nf_db = $&nf_db
let f_noise_mhz = $f_centre/1e6
echo f_noise_mhz = $&f_noise_mhz
.endc
.end
