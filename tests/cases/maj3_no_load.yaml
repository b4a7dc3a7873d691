# MAJ3_X1 targets without the load
cell: MAJ3_X1
delay_ps: 490
balance: 1.0
area_um2: 31.5
energy_fj: 300
