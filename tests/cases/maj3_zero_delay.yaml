# MAJ3_X1 targets with a delay of 0
cell: MAJ3_X1
load_ff: 52
delay_ps: 0
balance: 1.0
area_um2: 31.5
energy_fj: 300
