* Off-chip L match from the 100 ohm differential source to the gain stage gates
.subckt limqa_match src_p src_n in_p in_n

* DC blocks, the gates keep the bias set inside the core
c_series_p src_p in_p 2.0p
c_series_n src_n in_n 2.0p

* The shunt coil also resonates out about 0.2 pF per side of gate capacitance.
l_shunt in_p shunt_mid 35n
r_shunt shunt_mid in_n 5.1  $ coil Q of 40 at 915 MHz

.ends limqa_match
