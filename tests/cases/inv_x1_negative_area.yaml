cell: INV_X1
load_ff: 28
delay_ps: 180
balance: 1.0
area_um2: -9.7
energy_fj: 60
