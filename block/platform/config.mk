# ----------------------------------------------------------------------------
# config.mk : shade33 platform for OpenROAD-flow-scripts
# ----------------------------------------------------------------------------

# `make block` copies this folder to build/platform beside the kit's
# technology LEF and the flow's KLayout layer files, so PLATFORM_DIR is
# build/platform and the library's views lie two folders up.
SHADE_ROOT := $(abspath $(PLATFORM_DIR)/../..)
IHP_FLOW   := $(FLOW_HOME)/platforms/ihp-sg13g2

export PROCESS = ihp-sg13g2

# ---------------------------------------------------------------- views

export TECH_LEF       = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF         = $(SHADE_ROOT)/build/lef/shade33.lef
export GDS_FILES      = $(sort $(wildcard $(SHADE_ROOT)/build/gds/shade33_*.gds))

export SLOW_LIB_FILES = $(SHADE_ROOT)/build/lib/shade33_ss_3p00V_125C.lib
export FAST_LIB_FILES = $(SHADE_ROOT)/build/lib/shade33_ff_3p60V_m40C.lib
export TYP_LIB_FILES  = $(SHADE_ROOT)/build/lib/shade33_tt_3p30V_25C.lib
export CORNERS        = slow fast

# Synthesis maps at the slow corner, where the block's period is stated
export LIB_FILES      = $(SLOW_LIB_FILES)

# ---------------------------------------------------------------- cells

export DONT_USE_CELLS      =
export FILL_CELLS          = shade33_fill_1 shade33_fill_2
export TIEHI_CELL_AND_PORT = shade33_tiehi L_HI
export TIELO_CELL_AND_PORT = shade33_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = shade33_buf_1 A X
export ABC_DRIVER_CELL     = shade33_buf_1
export ABC_LOAD_IN_FF      = 5.0

# ---------------------------------------------------------------- registers

# The library has no flip-flop, so every register becomes a pair of latches,
# and a register with an asynchronous set or reset or an initial value stops
# synthesis.
export DFF_MAP_FILE           = $(PLATFORM_DIR)/cells_register.v
export SYNTH_CANONICALIZE_TCL = $(PLATFORM_DIR)/check_registers.tcl

# Each register keeps its own clock inverter, out of ABC's boxes. As a box
# beside the boxes of swapped operators it made ABC abort its equivalence
# check with return code 134. The leading = lets the flow's setattr select
# a library cell, which Yosys holds as a whitebox module.
export UNSET_ABC9_BOX_CELLS   = =shade33_inv_1

# The whole synthesis log, ABC's output included, so that the project's
# check can find each equivalence check and its result
export YOSYS_FLAGS            =

# ---------------------------------------------------------------- synthesis period

# ABC maps to the least clock period of the design's SDC. A period that is
# missing or empty stops the flow, because ABC would map with no target.
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  export ABC_CLOCK_PERIOD_IN_PS := $(shell tclsh $(PLATFORM_DIR)/clock_period.tcl $(SDC_FILE))
endif
ifeq ($(strip $(ABC_CLOCK_PERIOD_IN_PS)),)
  $(error shade33 platform: no clock period for ABC from the SDC '$(SDC_FILE)')
endif

# Every slice carries its own well and substrate ties
export TAPCELL_TCL =

# ---------------------------------------------------------------- floorplan

export PLACE_SITE  = shade33_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL     = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# ---------------------------------------------------------------- place and route

export PLACE_DENSITY     ?= 0.60
export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal5

# ---------------------------------------------------------------- parasitics

# The metal stack is the kit's, so the flow's IHP resistance and
# capacitance values serve. `make block` copies setRC.tcl here, because
# detailed placement reads it from PLATFORM_DIR alone.
export RCX_RULES = $(IHP_FLOW)/IHP_rcx_patterns.rules

# ---------------------------------------------------------------- final

# The flow erases SDC_FILE after synthesis, so the period search of
# timing.tcl reads the design's SDC under a name of the platform's own.
export BLOCK_SDC             = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(PLATFORM_DIR)/timing.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER     = Metal1
