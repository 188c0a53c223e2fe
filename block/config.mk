# =============================================================================
# block/config.mk    the bus block in the OpenROAD flow scripts
# =============================================================================

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = bus4
export PLATFORM    = ihp-sg13g2

# The structural netlist stands in for synthesis.
export SYNTH_NETLIST_FILES = $(ROOT)/block/bus4.v
export SDC_FILE            = $(ROOT)/block/bus4.sdc

# Views of the nq cells that the netlist uses, as `make` has just built them,
# and the typical Liberty, which the platform reads as ADDITIONAL_TYP_LIBS.
NQ_CELLS := $(sort $(shell sed -n 's/^ *\(nq_[a-z0-9_]*\) .*/\1/p' $(ROOT)/block/bus4.v))
export ADDITIONAL_LEFS     = $(foreach c,$(NQ_CELLS),$(ROOT)/build/lef/$(c).lef)
export ADDITIONAL_GDS      = $(foreach c,$(NQ_CELLS),$(ROOT)/build/gds/$(c).gds)
export ADDITIONAL_TYP_LIBS = $(ROOT)/build/lib/nq_typ_1p20V_25C.lib

# Fixed die and core, in um: seven rows of 3.78 um and 68 sites.
export DIE_AREA  = 0 0 48.0 41.58
export CORE_AREA = 7.68 7.56 40.32 34.02

# Tracks at the technology LEF's pitches (architecture, section 6), and a grid
# of Metal1 rails and Metal4 straps small enough for this core.
export MAKE_TRACKS = $(ROOT)/block/make_tracks.tcl
export PDN_TCL     = $(ROOT)/block/pdn.tcl

# Dont-touch cells and nets, with their supplies joined first.
export PRE_FLOORPLAN_TCL = $(ROOT)/block/floorplan.tcl
export DONT_BUFFER_PORTS = 1

# Fill cells alone: the kit's decap cells break M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.60
