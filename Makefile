# =============================================================================
# Makefile    build, views and sign-off of the nq library
# =============================================================================

CELLS   = nq_tinv_1

PYTHON3 ?= python3
VENV     = .venv
PYTHON   = $(VENV)/bin/python
READY    = $(VENV)/.installed
SOURCES  = $(wildcard nuthatch/*.py) $(wildcard tech/*.toml)

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)

.PHONY: all views test benchmark clean

all: $(GDS) $(LEF)

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

$(READY): pyproject.toml
	test -x $(PYTHON) || $(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

build/gds/%.gds build/lef/%.lef: spice/%.spice $(SOURCES) | $(READY)
	$(PYTHON) -m nuthatch build $< --out build

views: $(LEF)
	mkdir -p lef
	cp $(LEF) lef/

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# The pending list is printed whatever the verdict, because a failed run is
# read against it.
test: all
	@status=0; \
	$(PYTHON) -m pytest || status=1; \
	signoff run signoff/nq.toml || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Synthesis time is reported, never asserted, since it depends on the machine.
benchmark: | $(READY)
	$(PYTHON) tests/benchmark_synthesis.py

clean:
	rm -rf build
