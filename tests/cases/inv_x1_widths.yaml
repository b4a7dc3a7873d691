# the spec of INV_X1 before sizing, with fixed widths
cell: INV_X1
widths_um: {nmos: 0.90, pmos: 1.97}
