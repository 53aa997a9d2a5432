# The flip-flop cells of the block and their views: the one list, read by Makefile and config.mk.
# FLOP=skaff (default): the SKAFF cells of SKAFF_CELLS (src/skaff_shift16.v: bit i takes
#   sdfr_1, dfre_1, dfr_1, dfrs_1 by i mod 4, with kit muxes), on their double-height site, each
#   with its committed Liberty, LEF and CDL in cells/<cell>/<profile>/ and its GDS as `skaff
#   draw` writes it (build/gds, never committed).
# FLOP=kit: the kit's sg13g2_sdfrbpq_1 on every bit, each behind a kit hold mux (KIT_FLOPS). It
#   is the kit's scan flop with Q only: a flop with an unused Q_N leaves a pin that the layout side
#   of the kit's LVS drops, which signoff/lvs.py rightly refuses.
# SKAFF_LIB_<cell> and SKAFF_LEF_<cell> (e.g. SKAFF_LIB_dfre_1) replace a cell's committed
# Liberty (at the flow corner, SKAFF_LIB_CORNER, the one the switch's file is for) or LEF for work
# by hand; switches.mk refuses them with CI=true.
FLOP ?= skaff
SKAFF_CELLS := sdfr_1 dfre_1 dfr_1 dfrs_1
SKAFF_PROFILE := sensor-0v3
# The Liberty corner of the flow (the kit's typ corner beside it).
SKAFF_LIB_CORNER := tt_1p20V_25C
# The timing corners of STA (spec [block] corner_rc; the test compares) and the kit's Liberty of
# each, from the kit itself (not the platform's copy).
STA_CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C
KIT_LIB_tt_1p20V_25C := sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LIB_ss_1p08V_125C := sg13g2_stdcell_slow_1p08V_125C.lib
KIT_LIB_ff_1p32V_m40C := sg13g2_stdcell_fast_1p32V_m40C.lib
KIT_LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
CELLS_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKAFF_GDS_DIR := $(CELLS_REPO)/build/gds
include $(dir $(lastword $(MAKEFILE_LIST)))switches.mk

skaff_cell_dir = $(CELLS_REPO)/cells/$(1)/$(SKAFF_PROFILE)
ifeq ($(FLOP),kit)
  FLOP_CELLS := sg13g2_sdfrbpq_1
  FLOP_DEFINES := -DKIT_FLOPS
  # The kit's LEF holds the flop (the platform reads it itself).
  FLOP_LEFS := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
  flop_libs_at =
  FLOP_CDLS :=
  FLOP_GDS :=
else ifeq ($(FLOP),skaff)
  FLOP_CELLS := $(addprefix skaff_,$(SKAFF_CELLS))
  FLOP_DEFINES :=
  FLOP_LEFS := $(foreach c,$(SKAFF_CELLS),$(or $(SKAFF_LEF_$(c)),$(call skaff_cell_dir,$(c))/skaff_$(c).lef))
  # Each cell's Liberty at corner $(1); a switch SKAFF_LIB_<cell> replaces it at the flow corner.
  flop_libs_at = $(foreach c,$(SKAFF_CELLS),$(or $(if $(filter $(1),$(SKAFF_LIB_CORNER)),$(SKAFF_LIB_$(c))),$(call skaff_cell_dir,$(c))/skaff_$(c)__$(1).lib))
  FLOP_CDLS := $(foreach c,$(SKAFF_CELLS),$(call skaff_cell_dir,$(c))/skaff_$(c).cdl)
  FLOP_GDS := $(foreach c,$(SKAFF_CELLS),$(SKAFF_GDS_DIR)/skaff_$(c).gds)
else
  $(error FLOP must be skaff or kit, not '$(FLOP)')
endif
FLOP_LIBS := $(call flop_libs_at,$(SKAFF_LIB_CORNER))
# The Liberty of STA at corner $(1): the kit's file of that corner and the flops'.
# (ORFS expands every variable, this one without a corner: Makefile checks each corner's kit file.)
sta_libs_at = $(KIT_LIB_DIR)/$(KIT_LIB_$(1)) $(call flop_libs_at,$(1))
