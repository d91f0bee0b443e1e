# ----------------------------------------------------------------------------
# config.mk : flow configuration of the register cases
# ----------------------------------------------------------------------------

# REGISTER_CASE names the RTL module and file, REGISTER_SDC the constraints
CASE_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = $(REGISTER_CASE)
export PLATFORM      = shade33

export VERILOG_FILES = $(CASE_DIR)$(REGISTER_CASE).v
export SDC_FILE      = $(CASE_DIR)$(REGISTER_SDC).sdc

export DIE_AREA  = 0 0 40.32 36.96
export CORE_AREA = 10.08 9.24 30.24 27.72
