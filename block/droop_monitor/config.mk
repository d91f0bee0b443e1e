# ----------------------------------------------------------------------------
# config.mk : flow configuration of droop_monitor
# ----------------------------------------------------------------------------

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = droop_monitor
export PLATFORM      = shade33

export VERILOG_FILES = $(BLOCK_DIR)droop_monitor.v
export SDC_FILE      = $(BLOCK_DIR)droop_monitor.sdc

# ---------------------------------------------------------------- synthesis

# The flow swaps the datapath's operators for its own adder architectures,
# which ABC maps as boxes, and OpenROAD keeps the hierarchy.
export OPENROAD_HIERARCHICAL = 1
export SWAP_ARITH_OPERATORS  = 1

# ---------------------------------------------------------------- floorplan

# Both corners lie on a whole slice pitch in x and a whole row in y, as
# in island_ctrl.
export DIE_AREA  = 0 0 144.96 143.22
export CORE_AREA = 10.08 9.24 134.88 133.98

# ---------------------------------------------------------------- place

export PLACE_DENSITY = 0.65
export OR_SEED       = 1
