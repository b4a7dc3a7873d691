# A sizing record of INV_X1 far narrower than its spec needs, as the start of the loop's resize case.
cell: INV_X1
spec: specs/inv_x1.yaml
ended: "written for the test"
groups:
  pull-down: {width_um: 0.500, fingers: 1}
  pull-up: {width_um: 1.200, fingers: 1}
