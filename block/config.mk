# stage 2 of the routed block, for OpenROAD-flow-scripts with the platform from guvora platform
BLOCK_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = accum8
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)accum8.v
export SDC_FILE = $(BLOCK_DIR)accum8.sdc

# the floorplan snaps rows to whole row heights and sites from the die's
# origin, so the core's corners lie on both and the platform's tracks fall on
# every cell's own; 16 rows of 175 sites leave room for the TopMetal1 straps
# and hold the nine DFFR_X1 of stage 2 (432 sites) without growing
export DIE_AREA = 0 0 119.52 120.96
export CORE_AREA = 17.76 20.16 101.76 100.8

export OR_SEED = 1
