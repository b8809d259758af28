LIMQA bias: error of each output against the 10 uA reference, into its block's own diode
.include $ROOT/cells/limqa_bias.spice

vsupply vdd 0 {vdd}
iref vdd iref 10u

* each output through a current sense into the diode its block draws
vsense_gain ibias_gain gain_diode 0
vsense_buf ibias_buf buf_diode 0
vsense_negm ibias_negm negm_diode 0
vsense_det ibias_det det_diode 0

* gain stage replica, buffer, negm and detector diodes
xm_gain_diode gain_diode gain_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm_buf_diode buf_diode buf_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_negm_diode negm_diode negm_diode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_det_diode det_diode det_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbias iref ibias_gain ibias_buf ibias_negm ibias_det vdd 0 limqa_bias

.control
set num_threads=1
set noaskquit
op

* A failed operating point leaves no vectors, and the lets below then stop the run.
let error_gain = abs(i(vsense_gain)/10u - 1)*100
let error_buf = abs(i(vsense_buf)/10u - 1)*100
let error_negm = abs(i(vsense_negm)/10u - 1)*100
let error_det = abs(i(vsense_det)/10u - 1)*100
echo error_pct = $&error_gain
echo error_pct = $&error_buf
echo error_pct = $&error_negm
echo error_pct = $&error_det

echo bias: iref at v(iref) = $&v(iref) V, pmos_gate at $&v(xbias.pmos_gate) V
echo bias: output currents $&i(vsense_gain) $&i(vsense_buf) $&i(vsense_negm) $&i(vsense_det) A
.endc
.end
