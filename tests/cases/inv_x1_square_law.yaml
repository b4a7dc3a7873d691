# INV_X1 targets of the square law's own example: 180 ps into 28 fF at the slow corner
cell: INV_X1
load_ff: 28
delay_ps: 180
balance: 1.0
area_um2: 9.7
energy_fj: 60
