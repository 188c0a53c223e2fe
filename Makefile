# =============================================================================
# Makefile    build, views and sign-off of the nq library
# =============================================================================

# Cells characterised so far, and cells drawn and signed off for layout only
CELLS   = nq_tinv_1 nq_tbufq_2 nq_mux2i_1
DRAWN   =
CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
KITCELLS = sg13g2_einvn_2 sg13g2_ebufn_2 sg13g2_mux2_1
TYPICAL = typ_1p20V_25C
PROBES  = nq_aoi21_probe nq_inv2_probe nq_inv3_probe nq_nand2_probe nq_nor2_probe \
          nq_nand3_probe nq_oai21_probe nq_xor2_probe nq_tinv2_probe nq_stage_probe

FLOW_HOME ?= /opt/orfs/flow
BLOCK     = build/block

PYTHON3 ?= python3
VENV     = .venv
PYTHON   = $(VENV)/bin/python
READY    = $(VENV)/.installed
SOURCES  = $(wildcard nuthatch/*.py) $(wildcard tech/*.toml)

GDS       = $(CELLS:%=build/gds/%.gds)
LEF       = $(CELLS:%=build/lef/%.lef)
DRAWN_GDS = $(DRAWN:%=build/gds/%.gds)
DRAWN_LEF = $(DRAWN:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LIB       = $(CORNERS:%=build/lib/nq_%.lib)
VERILOG   = $(CELLS:%=build/verilog/%.v)
NOISE     = $(CELLS:%=build/noise/%.json)
DOC       = $(CELLS:%=build/doc/%.md)
PROBE_GDS = $(PROBES:%=build/probes/gds/%.gds)
PROBE_LEF = $(PROBES:%=build/probes/lef/%.lef)

# Corners are characterised side by side, one ngspice process each.
MAKEFLAGS += --jobs=$(shell nproc) --output-sync=target

.PHONY: all layout drawn probes block views test benchmark clean

all: layout $(LIB) $(VERILOG) $(NOISE) $(DOC) $(KITCELLS:%=build/extracted/%.spice)

layout: $(GDS) $(LEF) drawn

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

# Old views are removed first, so a cell that no longer routes is judged
# missing rather than by its last layout.
build/gds/%.gds build/lef/%.lef: spice/%.spice $(SOURCES) | $(READY)
	rm -f build/gds/$*.gds build/lef/$*.lef
	$(PYTHON) -m nuthatch build $< --out build

# A drawn cell that fails to route has no GDS or LEF, so signoff/nq.toml fails
# its drawn checks and signoff/pending lists them.
drawn:
	-$(if $(DRAWN),$(MAKE) --keep-going $(DRAWN_GDS) $(DRAWN_LEF))

# One extraction for every cell and the kit cells that the noise benches run
# beside, because signoff extract shares its work folder
$(EXTRACTED) $(KITCELLS:%=build/extracted/%.spice) &: $(GDS) $(CELLS:%=spice/%.spice)
	signoff extract signoff/nq.toml $(CELLS) $(KITCELLS)

# -----------------------------------------------------------------------------
# Probe cells of the layout engine
# -----------------------------------------------------------------------------

# Old views are removed first, so a probe that no longer routes is judged
# missing rather than by its last layout.
build/probes/gds/%.gds build/probes/lef/%.lef: tests/cases/layout/%.spice $(SOURCES) | $(READY)
	rm -f build/probes/gds/$*.gds build/probes/lef/$*.lef
	$(PYTHON) -m nuthatch build $< --out build/probes

# A probe that fails to route has no GDS, so signoff/probes.toml fails it.
probes:
	-$(MAKE) --keep-going $(PROBE_GDS) $(PROBE_LEF)

# -----------------------------------------------------------------------------
# Characterisation and models
# -----------------------------------------------------------------------------

build/lib/nq_%.lib: $(EXTRACTED) $(LEF) cells.toml signoff/nq.limits.toml $(SOURCES) | $(READY)
	$(PYTHON) -m nuthatch characterise --corner $* $(CELLS)

build/verilog/%.v: build/lib/nq_$(TYPICAL).lib build/extracted/%.spice cells.toml | $(READY)
	$(PYTHON) -m nuthatch model $*

build/noise/%.json: $(EXTRACTED) $(KITCELLS:%=build/extracted/%.spice) cells.toml $(SOURCES) | $(READY)
	$(PYTHON) -m nuthatch noise $*

build/doc/%.md: build/lib/nq_$(TYPICAL).lib build/noise/%.json build/gds/%.gds build/lef/%.lef cells.toml signoff/nq.limits.toml | $(READY)
	$(PYTHON) -m nuthatch datasheet $*

views: $(LEF) $(LIB) $(VERILOG) $(DOC) drawn
	mkdir -p lef lib verilog doc
	cp $(LEF) $(wildcard $(DRAWN_LEF)) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(DOC) $(DOC:.md=.svg) doc/

# -----------------------------------------------------------------------------
# The bus block
# -----------------------------------------------------------------------------

block: $(BLOCK)/6_final.odb $(BLOCK)/testbench.log

# The flow's own folders are emptied first, so that every run places and
# routes the block from its netlist. Its log is printed only on failure. The
# flow runs one step at a time, since its steps do not name every input.
$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds &: block/bus4.v block/bus4.sdc block/config.mk \
		$(wildcard block/*.tcl) $(GDS) $(LEF) build/lib/nq_$(TYPICAL).lib
	rm -rf $(BLOCK)/flow $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
	mkdir -p $(BLOCK)/flow
	start=$$(date +%s); \
	$(MAKE) --no-print-directory --jobs=1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	    WORK_HOME=$(abspath $(BLOCK)/flow) FLOW_HOME=$(FLOW_HOME) NUM_CORES=2 \
	    > $(BLOCK)/flow.log 2>&1 || { tail -n 40 $(BLOCK)/flow.log; exit 1; }; \
	echo "flow: $$(( $$(date +%s) - start )) s"
	cp $(BLOCK)/flow/results/ihp-sg13g2/bus4/base/6_final.odb $(BLOCK)/flow/results/ihp-sg13g2/bus4/base/6_final.gds $(BLOCK)/
	cp $(BLOCK)/flow/reports/ihp-sg13g2/bus4/base/6_finish.rpt $(BLOCK)/
	grep -A2 "report_worst_slack" $(BLOCK)/6_finish.rpt | tail -n 1
	grep "Design area" $(BLOCK)/flow/logs/ihp-sg13g2/bus4/base/6_report.log

$(BLOCK)/testbench.log: block/bus4.v block/bus4_tb.v block/testbench.sh $(CELLS:%=verilog/%.v)
	mkdir -p $(BLOCK)
	block/testbench.sh $(BLOCK)/testbench > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
	tail -n 2 $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# The pending list is printed whatever the verdict, because a failed run is
# read against it.
test: all probes block
	@status=0; \
	$(PYTHON) -m pytest -n 2 --dist loadgroup || status=1; \
	signoff run signoff/nq.toml || status=1; \
	signoff run signoff/probes.toml --only drc,lvs,lef || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Times are reported, never asserted, since they depend on the machine.
benchmark: $(EXTRACTED) | $(READY)
	$(PYTHON) tests/benchmark_synthesis.py
	$(PYTHON) tests/benchmark_characterisation.py $(CELLS)

clean:
	rm -rf build
