# MAJ3_X1 targets at which the output inverter's NMOS needs a second finger
cell: MAJ3_X1
load_ff: 60
delay_ps: 490
balance: 1.0
area_um2: 31.5
energy_fj: 300
