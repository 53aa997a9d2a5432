# ORFS configuration of the block (run by Makefile: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this>).
# FLOP selects the flip-flops (cells.mk): skaff (the four release cells, double height) or kit
# (sg13g2_sdfrbpq_1, single height).
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
include $(BLOCK_DIR)/cells.mk

export DESIGN_NAME = skaff_shift16
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/src/skaff_shift16.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
# Platform RC times the corner's scale (spec [block] corner_rc).
export LAYER_PARASITICS_FILE = $(BLOCK_DIR)/rc_corners.tcl

export VERILOG_DEFINES = $(FLOP_DEFINES)
export SKAFF_FLOP_CELLS = $(FLOP_CELLS)
ifeq ($(FLOP),skaff)
  # The SKAFF cells on their own double-height site (SYMMETRY Y); PLACE_SITE stays CoreSite.
  export ADDITIONAL_SITES = skaff_dh_site
  export ADDITIONAL_LEFS = $(FLOP_LEFS)
  export ADDITIONAL_TYP_LIBS = $(FLOP_LIBS)
  export ADDITIONAL_GDS = $(FLOP_GDS)
endif

# Each flop cell under a TopMetal1 stripe of VDD and under one of VSS, placed from the grid after
# PDN and kept FIRM by every placer (issue 5: the grid's via stacks land on the rails under the
# stripes).
export POST_PDN_TCL = $(BLOCK_DIR)/scripts/flops_under_stripes.tcl

# Fill cells only: the kit's decaps break M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform PDN needs a core at least 54 um wide and high for its TopMetal straps; the core
# is sixteen 3.78 um rows (eight double rows) high, inside the 17.5 um margin for the rings.
export DIE_AREA = 0 0 94.08 98.28
export CORE_AREA = 18.24 18.9 75.84 79.38
export PLACE_DENSITY = 0.60
# Some sixty cells in a core sized by the PDN: Nesterov global placement took 21-36 s of a 79 s
# flow for nothing; the initial placement alone, legalized by detailed placement, serves
# (timing is repaired after placement and signed off by STA).
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export GLOBAL_PLACEMENT_ARGS = -skip_nesterov_place
