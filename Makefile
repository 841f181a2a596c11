# ======================================================================
# Makefile   draw, test and sign off the Spinel library
# ======================================================================

# every Python step runs from the checkout's own environment and imports the
# checkout's own spinel, which is never installed, so no other checkout can shadow it
BASE_PYTHON ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all draw test pytest check-rings check-geometry signoff check-hand mc clean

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

pytest: draw
	$(PYTHON) -m pytest -q

check-rings: draw
	$(PYTHON) -m spinel.checks.rings --sweep build/gds

check-geometry: draw
	$(PYTHON) -m spinel.checks.geometry --sweep build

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

mc: draw
	@status=0; \
	for bench in dc buffer_mc tran; do \
	  signoff sim signoff/charge_pump.toml $$bench --corner tt --samples $(SAMPLES) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec $(VENV)
