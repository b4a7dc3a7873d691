# MAJ3_X1 targets at which the majority stage's PMOS is narrower than the
# contacts under the output bar need
cell: MAJ3_X1
load_ff: 40
delay_ps: 600
balance: 1.0
area_um2: 31.5
energy_fj: 300
