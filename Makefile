# =============================================================================
# Makefile    build, views and sign-off of the nq library
# =============================================================================

CELLS   = nq_tinv_1
CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
KITCELLS = sg13g2_einvn_2
TYPICAL = typ_1p20V_25C

PYTHON3 ?= python3
VENV     = .venv
PYTHON   = $(VENV)/bin/python
READY    = $(VENV)/.installed
SOURCES  = $(wildcard nuthatch/*.py) $(wildcard tech/*.toml)

GDS       = $(CELLS:%=build/gds/%.gds)
LEF       = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LIB       = $(CORNERS:%=build/lib/nq_%.lib)
VERILOG   = $(CELLS:%=build/verilog/%.v)
NOISE     = $(CELLS:%=build/noise/%.json)
DOC       = $(CELLS:%=build/doc/%.md)

# Corners are characterised side by side, one ngspice process each.
MAKEFLAGS += --jobs=$(shell nproc) --output-sync=target

.PHONY: all layout views test benchmark clean

all: layout $(LIB) $(VERILOG) $(NOISE) $(DOC) $(KITCELLS:%=build/extracted/%.spice)

layout: $(GDS) $(LEF)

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

# One extraction for every cell and the kit cells that the noise benches run
# beside, because signoff extract shares its work folder
$(EXTRACTED) $(KITCELLS:%=build/extracted/%.spice) &: $(GDS) $(CELLS:%=spice/%.spice)
	signoff extract signoff/nq.toml $(CELLS) $(KITCELLS)

# -----------------------------------------------------------------------------
# Characterisation and models
# -----------------------------------------------------------------------------

build/lib/nq_%.lib: $(EXTRACTED) $(LEF) cells.toml signoff/nq.limits.toml $(SOURCES) | $(READY)
	$(PYTHON) -m nuthatch characterise --corner $* $(CELLS)

build/verilog/%.v: build/lib/nq_$(TYPICAL).lib build/extracted/%.spice cells.toml | $(READY)
	$(PYTHON) -m nuthatch model $*

build/noise/%.json: $(EXTRACTED) $(KITCELLS:%=build/extracted/%.spice) cells.toml $(SOURCES) | $(READY)
	$(PYTHON) -m nuthatch noise $*

build/doc/%.md: build/lib/nq_$(TYPICAL).lib build/noise/%.json build/gds/%.gds build/lef/%.lef cells.toml | $(READY)
	$(PYTHON) -m nuthatch datasheet $*

views: $(LEF) $(LIB) $(VERILOG) $(DOC)
	mkdir -p lef lib verilog doc
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(DOC) $(DOC:.md=.svg) doc/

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

# Times are reported, never asserted, since they depend on the machine.
benchmark: $(EXTRACTED) | $(READY)
	$(PYTHON) tests/benchmark_synthesis.py
	$(PYTHON) tests/benchmark_characterisation.py $(CELLS)

clean:
	rm -rf build
