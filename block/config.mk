# ORFS configuration of the block (run by Makefile: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this>).
# FLOP selects the flip-flop: skaff (skaff_dfr_1, double height) or kit (sg13g2_dfrbp_1, single height).
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_DIR := $(abspath $(BLOCK_DIR)/..)
FLOP ?= skaff
include $(BLOCK_DIR)/switches.mk

export DESIGN_NAME = skaff_shift4
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/src/skaff_shift4.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
# Platform RC times the corner's scale (spec [block] corner_rc).
export LAYER_PARASITICS_FILE = $(BLOCK_DIR)/rc_corners.tcl

ifeq ($(FLOP),kit)
  export VERILOG_DEFINES = -DFLOP_CELL=sg13g2_dfrbp_1
  export SKAFF_FLOP_CELL = sg13g2_dfrbp_1
else ifeq ($(FLOP),skaff)
  # The SKAFF cell on its own double-height site (SYMMETRY Y); PLACE_SITE stays CoreSite.
  SKAFF_CELL_DIR ?= $(REPO_DIR)/cells/dfr_1/sensor-0v3
  SKAFF_GDS_DIR ?= $(REPO_DIR)/build/gds
  SKAFF_LIB ?= $(SKAFF_CELL_DIR)/skaff_dfr_1__tt_1p20V_25C.lib
  SKAFF_LEF ?= $(SKAFF_CELL_DIR)/skaff_dfr_1.lef
  export VERILOG_DEFINES = -DFLOP_CELL=skaff_dfr_1
  export SKAFF_FLOP_CELL = skaff_dfr_1
  export ADDITIONAL_SITES = skaff_dh_site
  export ADDITIONAL_LEFS = $(SKAFF_LEF)
  export ADDITIONAL_TYP_LIBS = $(SKAFF_LIB)
  export ADDITIONAL_GDS = $(SKAFF_GDS_DIR)/skaff_dfr_1.gds
else
  $(error FLOP must be skaff or kit, not '$(FLOP)')
endif

# One flop under a TopMetal1 stripe of VDD and one under VSS, placed from the grid after PDN and
# kept FIRM by every placer (issue 5: the grid's via stacks land on the rails under the stripes).
export POST_PDN_TCL = $(BLOCK_DIR)/scripts/flops_under_stripes.tcl

# Fill cells only: the kit's decaps break M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform PDN needs a core at least 54 um wide and high for its TopMetal straps; the core
# is sixteen 3.78 um rows (eight double rows) high, inside the 17.5 um margin for the rings.
export DIE_AREA = 0 0 94.08 98.28
export CORE_AREA = 18.24 18.9 75.84 79.38
export PLACE_DENSITY = 0.60
# Twenty cells in a core sized by the PDN: Nesterov global placement took 21-36 s of a 79 s
# flow for nothing; the initial placement alone, legalized by detailed placement, serves
# (timing is repaired after placement and signed off by STA).
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export GLOBAL_PLACEMENT_ARGS = -skip_nesterov_place
