cell: INV_X1
widths_um: {nmos: 0.9, pmos: [2.05
