# A light load, so the NMOS ends below 0.5 um, where one 5 nm step is more
# than 1% of the width.
cell: INV_X1
load_ff: 11.5
delay_ps: 180
balance: 1.0
area_um2: 9.7
energy_fj: 60
