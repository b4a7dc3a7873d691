# INV_X1 targets whose rise may take 1.5 times the fall
cell: INV_X1
load_ff: 28
delay_ps: 300
balance: 1.5
area_um2: 9.7
energy_fj: 60
