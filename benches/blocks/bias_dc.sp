LIMQA bias: output currents over supply into diode loads
.include $ROOT/cells/limqa_bias.spice

vsupply vdd 0 {vdd}
ireference vdd iref 10u

xbias iref out_gain out_buf out_negm out_det vdd 0 limqa_bias

* receiving diodes, sized as in the blocks
vsense_gain out_gain load_gain 0
vsense_buf out_buf load_buf 0
vsense_negm out_negm load_negm 0
vsense_det out_det load_det 0
xload_gain load_gain load_gain 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_negm load_negm load_negm 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det load_det load_det 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
strcmp failed $curplot op1
if $failed = 0
  let ibias_gain_ua = 1e6 * i(vsense_gain)
  let ibias_buf_ua = 1e6 * i(vsense_buf)
  let ibias_negm_ua = 1e6 * i(vsense_negm)
  let ibias_det_ua = 1e6 * i(vsense_det)
  let idd_bias_ua = -1e6 * i(vsupply)
  print ibias_gain_ua ibias_buf_ua ibias_negm_ua ibias_det_ua idd_bias_ua
end

* worst copy error from 1.62 to 1.98 V
dc vsupply 1.62 1.98 0.02
strcmp failed $curplot dc1
if $failed = 0
  let bias_error_pct = 0
  foreach out gain buf negm det
    let error = vecmax(abs(i(vsense_$out) / 10u - 1)) * 100
    if error > bias_error_pct
      let bias_error_pct = error
    end
  end
  print bias_error_pct
end
.endc
.end
