# ----------------------------------------------------------------------------
# config.mk : flow configuration of island_ctrl
# ----------------------------------------------------------------------------

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = island_ctrl
export PLATFORM      = shade33

export VERILOG_FILES = $(BLOCK_DIR)island_ctrl.v
export SDC_FILE      = $(BLOCK_DIR)island_ctrl.sdc

# ---------------------------------------------------------------- floorplan

# Both corners lie on a whole slice pitch in x, so every pin landing meets a
# Metal2 track. In y the core starts on a whole row, where the floorplan
# would snap it, and on the 0.42 um grid of the horizontal layers.
export DIE_AREA  = 0 0 90.24 87.78
export CORE_AREA = 10.08 9.24 80.16 78.54

# ---------------------------------------------------------------- place

export PLACE_DENSITY = 0.65
export OR_SEED       = 1

export POST_SYNTH_TCL = $(BLOCK_DIR)keep.tcl
