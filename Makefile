# ======================================================================
# Makefile   draw, test and sign off the Spinel library
# ======================================================================

# every Python step runs from the checkout's own environment and imports the
# checkout's own spinel, which is never installed, so no other checkout can shadow it
BASE_PYTHON ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all draw test pytest check-rings check-geometry signoff check-hand mc terms clean

all: draw

# ----------------------------------------------------------------------
# Install and draw
# ----------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' \
	  | xargs $(PYTHON) -m pip install --quiet --disable-pip-version-check
	touch $@

draw: $(VENV)/.installed
	$(PYTHON) -m spinel.build

# ----------------------------------------------------------------------
# Tests, then every sign-off configuration
# ----------------------------------------------------------------------

test: pytest check-rings check-geometry signoff check-hand

# one worker a core; each test runs ngspice in a folder of its own
pytest: draw
	$(PYTHON) -m pytest -q -n auto

check-rings: draw
	$(PYTHON) -m spinel.checks.rings --sweep build/gds

# the charge pump's sub-cells beside the sweep, each with its two rings
PARTS := cp_core cp_buffer

check-geometry: draw
	$(PYTHON) -m spinel.checks.geometry --sweep build
	@for part in $(PARTS); do $(PYTHON) -m spinel.checks.geometry build/gds/$$part.gds || exit 1; done

signoff: draw
	@status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

# hand figures beside the library benches of the primitives run, at tt
check-hand: signoff
	$(PYTHON) -m spinel.checks.hand build/signoff/primitives/spec

# ----------------------------------------------------------------------
# More Monte Carlo samples of the charge pump's mismatch rows and timing error, at tt
# ----------------------------------------------------------------------

SAMPLES ?= 200

# tran_ideal is run at the three output voltages of its rows, which signoff sim
# takes from --at; the steady tran deck takes about ten times as long a run
mc: draw
	@status=0; \
	for bench in dc buffer_mc; do \
	  signoff sim signoff/charge_pump.toml $$bench --corner tt --samples $(SAMPLES) || status=1; \
	done; \
	signoff sim signoff/charge_pump.toml tran_ideal --corner tt --samples $(SAMPLES) --at vout=0.45,0.9,1.35 || status=1; \
	exit $$status

# the timing error split into its terms at one corner (default ss_hot, where the
# schematic's timing error was worst in the signoff run of the present drivers)
CORNER ?= ss_hot

terms: draw
	$(PYTHON) -m spinel.blocks.charge_pump.terms --corner $(CORNER)

clean:
	rm -rf build spec $(VENV)
