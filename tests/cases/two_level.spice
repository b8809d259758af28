* two-level netlist for the flattening tests
.subckt leaf a b vss width=2
xswitch a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={width} ad={0.29*width}
.ends leaf

.subckt top p n vdd vss
xwide p n vss leaf width=14.9
xnarrow n p vss leaf
xload p vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
.ends top
