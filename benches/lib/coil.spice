* Off-core tank coil: 27 nH differential, Q 25 at 915 MHz, centre tap to the supply
.subckt limqa_coil tank_p tank_n ct
l_p tank_p mid_p 13.5n
r_p mid_p ct 3.1
l_n tank_n mid_n 13.5n
r_n mid_n ct 3.1
.ends limqa_coil
