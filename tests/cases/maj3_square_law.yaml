# MAJ3_X1 targets of the square law's own example: 490 ps into 52 fF at the slow corner
cell: MAJ3_X1
load_ff: 52
delay_ps: 490
balance: 1.0
area_um2: 31.5
energy_fj: 300
