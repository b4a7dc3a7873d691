# a heavier load at the two-finger case's delay, which the NMOS row meets only with three fingers
cell: INV_X1
load_ff: 45
delay_ps: 120
balance: 1.0
area_um2: 19.4
energy_fj: 100
