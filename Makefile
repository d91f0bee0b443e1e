# ----------------------------------------------------------------------------
# Makefile : build, test and sign off the shade33 library
# ----------------------------------------------------------------------------

PYTHON        := .venv/bin/python
VENV          := .venv/installed
GDS           := build/gds
LEF           := build/lef/shade33.lef
EXTRACTED     := build/extracted
LIB           := build/lib
VERILOG       := build/verilog/shade33.v
TYPICAL       := shade33_tt_3p30V_25C.lib
CONFIG        := signoff/shade33.toml
PENDING       := signoff/pending
JOBS          ?= $(shell nproc)
FLOW_HOME     ?= /opt/orfs/flow
PDK_ROOT      ?= /opt/pdk
FLOW_PLATFORM := build/platform
BLOCKS        := island_ctrl droop_monitor

.PHONY: all gds lef extract lib verilog views-update lef-update platform block coverage block-timing gatesim register \
	test study-tiny check clean

all: lef lib verilog

# ---------------------------------------------------------------- venv

$(VENV): pyproject.toml
	python3 -m venv --clear .venv
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ---------------------------------------------------------------- views

gds: $(VENV)
	$(PYTHON) -m shade.build --out $(GDS)

lef: gds
	$(PYTHON) -m shade.lef --out $(LEF)

lef-update: lef
	cp $(LEF) lef/shade33.lef

# ---------------------------------------------------------------- characterisation

extract: gds
	signoff extract $(CONFIG) $$($(PYTHON) -m shade.build --list)

lib: extract lef
	$(PYTHON) -m shade.characterise --out $(LIB) --netlists $(EXTRACTED) --jobs $(JOBS)

verilog: lib
	$(PYTHON) -m shade.verilog --liberty $(LIB)/$(TYPICAL) --out $(VERILOG)

views-update: lef lib verilog
	cp $(LEF) lef/shade33.lef
	mkdir -p lib verilog
	cp $(LIB)/*.lib lib/
	cp $(VERILOG) verilog/shade33.v

# ---------------------------------------------------------------- routed block

# The kit's technology LEF, the flow's KLayout layer files and its IHP wire
# resistance and capacitance are copied beside the platform's own scripts.
# The layer map is named by its absolute path because the flow looks for it
# only under FLOW_HOME.
platform: lef
	rm -rf $(FLOW_PLATFORM)
	mkdir -p $(FLOW_PLATFORM)
	cp block/platform/config.mk block/platform/*.tcl block/platform/*.v $(FLOW_PLATFORM)/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(FLOW_PLATFORM)/
	cp $(addprefix $(FLOW_HOME)/platforms/ihp-sg13g2/,sg13g2.lyp sg13g2.map setRC.tcl) $(FLOW_PLATFORM)/
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(abspath $(FLOW_PLATFORM))/sg13g2.map</map-file>|' \
		$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyt > $(FLOW_PLATFORM)/sg13g2.lyt
	grep -q '$(abspath $(FLOW_PLATFORM))/sg13g2.map' $(FLOW_PLATFORM)/sg13g2.lyt

# Each block is built into build/block/NAME with its flow's work folder
# beside, and island_ctrl must name every row cell. The block-NAME targets
# come from a pattern rule, so they are left out of .PHONY.
flow_out     = build/block/$(1)/flow/results/shade33/$(1)/base
flow_reports = build/block/$(1)/flow/reports/shade33/$(1)/base
flow_logs    = build/block/$(1)/flow/logs/shade33/$(1)/base

block: $(addprefix block-,$(BLOCKS))

coverage: lef
	$(PYTHON) -m shade.block.coverage --lef $(LEF) --platform block/platform/config.mk \
		block/island_ctrl/island_ctrl.v

block-island_ctrl: coverage

block-%: platform lib
	rm -rf build/block/$*
	mkdir -p build/block/$*/flow
	cd build/block/$*/flow && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath block/$*/config.mk) \
		PLATFORM_DIR=$(abspath $(FLOW_PLATFORM)) NUM_CORES=$(JOBS) FLOW_HOME=$(FLOW_HOME)
	cp $(addprefix $(call flow_out,$*)/,6_final.odb 6_final.gds 6_final.v) build/block/$*/

# These read the blocks that make block built last and build nothing.
block-timing: $(VENV)
	set -e; for name in $(BLOCKS); do \
		reports=$(call flow_reports,$$name); \
		$(PYTHON) -m shade.block.synthesis $(call flow_logs,$$name)/1_2_yosys.log; \
		$(PYTHON) -m shade.block.margin $$reports/setup_paths_slow.rpt $$reports/setup_paths_fast.rpt \
			--period $$reports/least_period_slow.rpt; \
		$(PYTHON) -m shade.block.hold --latches $$reports/latches.rpt \
			$$reports/hold_paths_slow.rpt $$reports/hold_paths_fast.rpt; \
		cat $$reports/clock_tree_slow.rpt; \
	done

# Random inputs favour a running island, so that the sequencer reaches
# every state. The period is each block's SDC's.
gatesim: $(VENV)
	$(PYTHON) -m shade.block.gatesim --netlist build/block/island_ctrl/6_final.v \
		--rtl block/island_ctrl/island_ctrl.v --models $(VERILOG) \
		--top island_ctrl --clock clock --reset reset --strobe strobe \
		--period-ps $$(tclsh block/platform/clock_period.tcl block/island_ctrl/island_ctrl.sdc) \
		--cycles 10000 --seed 1 --bias reset=0.02 --bias enable=0.95 --bias fault_n=0.98 \
		--work build/gatesim/island_ctrl
	$(PYTHON) -m shade.block.gatesim --netlist build/block/droop_monitor/6_final.v \
		--rtl block/droop_monitor/droop_monitor.v --models $(VERILOG) \
		--top droop_monitor --clock clock --reset reset \
		--period-ps $$(tclsh block/platform/clock_period.tcl block/droop_monitor/droop_monitor.sdc) \
		--cycles 10000 --seed 1 --bias reset=0.02 \
		--work build/gatesim/droop_monitor

register: $(VENV)
	$(PYTHON) -m shade.block.register --map block/platform/cells_register.v \
		--liberty tt=$(LIB)/shade33_tt_3p30V_25C.lib --liberty ss=$(LIB)/shade33_ss_3p00V_125C.lib \
		--liberty ff=$(LIB)/shade33_ff_3p60V_m40C.lib

# ---------------------------------------------------------------- checks

test: $(VENV)
	$(PYTHON) -m pytest -q

study-tiny: $(VENV)
	$(PYTHON) -m pytest -q tests/test_study_tiny.py

# The unit tests run in a second make so that -j cannot start them before
# the views are written.
check: all block
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory block-timing gatesim register
	@if [ -f $(PENDING) ]; then \
		echo; \
		echo "Open items in $(PENDING)"; \
		echo "------------------------------------------------------------"; \
		cat $(PENDING); \
		echo; \
	fi
	signoff run $(CONFIG)

clean:
	rm -rf build
