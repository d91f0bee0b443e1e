# ----------------------------------------------------------------------------
# Makefile : build, test and sign off the shade33 library
# ----------------------------------------------------------------------------

PYTHON  := .venv/bin/python
VENV    := .venv/installed
GDS     := build/gds
LEF     := build/lef/shade33.lef
CONFIG  := signoff/shade33.toml
PENDING := signoff/pending

.PHONY: all gds lef lef-update test check clean

all: lef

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
