* Bench reference: 10 uA from a PMOS mirror on the supply, so the core's iref
* rises with vdd and has a real compliance
.subckt limqa_reference iref vdd vss
iprimary diode vss 10u
xm_diode diode diode vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_out iref diode vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends limqa_reference
