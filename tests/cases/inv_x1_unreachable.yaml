# INV_X1 targets that no size meets: no cell is narrower than four sites
cell: INV_X1
load_ff: 28
delay_ps: 243
balance: 1.0
area_um2: 1
energy_fj: 60
