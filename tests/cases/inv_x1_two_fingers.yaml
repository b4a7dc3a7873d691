# a target that the NMOS row of the template can meet only with two fingers
cell: INV_X1
load_ff: 28
delay_ps: 120
balance: 1.0
area_um2: 9.7
energy_fj: 60
