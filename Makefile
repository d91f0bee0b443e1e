# ----------------------------------------------------------------------------
# Makefile : build, test and sign off the shade33 library
# ----------------------------------------------------------------------------

PYTHON    := .venv/bin/python
VENV      := .venv/installed
GDS       := build/gds
LEF       := build/lef/shade33.lef
EXTRACTED := build/extracted
LIB       := build/lib
VERILOG   := build/verilog/shade33.v
TYPICAL   := shade33_tt_3p30V_25C.lib
CONFIG    := signoff/shade33.toml
PENDING   := signoff/pending
JOBS      ?= $(shell nproc)

.PHONY: all gds lef extract lib verilog views-update lef-update test check clean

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

# ---------------------------------------------------------------- checks

test: $(VENV)
	$(PYTHON) -m pytest -q

# The unit tests run in a second make so that -j cannot start them before
# the views are written.
check: all
	$(MAKE) --no-print-directory test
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
