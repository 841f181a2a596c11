# ======================================================================
# Makefile   draw, test and sign off the Spinel library
# ======================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all draw test pytest check-rings check-geometry signoff clean

all: draw

# ----------------------------------------------------------------------
# Install and draw
# ----------------------------------------------------------------------

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check setuptools wheel
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-build-isolation -e '.[test]'
	mkdir -p build
	touch $@

draw: build/.installed
	$(PYTHON) -m spinel.build

# ----------------------------------------------------------------------
# Tests, then every sign-off configuration
# ----------------------------------------------------------------------

test: pytest check-rings check-geometry signoff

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

clean:
	rm -rf build spec
