# The flip-flop cells of the block and their views: the one list, read by Makefile and config.mk.
# FLOP=skaff (default): the SKAFF cells of SKAFF_CELLS (src/skaff_shift16.v: bit i takes
#   sdfr_1, dfre_1, dfr_1, dfrs_1 by i mod 4, with kit muxes), on their double-height site, each
#   with its committed Liberty, LEF and CDL in cells/<cell>/<profile>/ and its GDS as `skaff
#   draw` writes it (build/gds, never committed).
# FLOP=kit: the kit's sg13g2_sdfrbpq_1 on every bit, each behind a kit hold mux (KIT_FLOPS). It
#   is the kit's scan flop with Q only: a flop with an unused Q_N leaves a pin that the layout side
#   of the kit's LVS drops, which signoff/lvs.py rightly refuses.
# SKAFF_LIB_<cell> and SKAFF_LEF_<cell> (e.g. SKAFF_LIB_dfre_1) replace a cell's committed
# Liberty or LEF for work by hand; switches.mk refuses them with CI=true.
FLOP ?= skaff
SKAFF_CELLS := sdfr_1 dfre_1 dfr_1 dfrs_1
SKAFF_PROFILE := sensor-0v3
# The Liberty corner of the flow and of STA (the kit's typ corner beside it).
SKAFF_LIB_CORNER := tt_1p20V_25C
CELLS_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKAFF_GDS_DIR := $(CELLS_REPO)/build/gds
include $(dir $(lastword $(MAKEFILE_LIST)))switches.mk

skaff_cell_dir = $(CELLS_REPO)/cells/$(1)/$(SKAFF_PROFILE)
ifeq ($(FLOP),kit)
  FLOP_CELLS := sg13g2_sdfrbpq_1
  FLOP_DEFINES := -DKIT_FLOPS
  # The kit's LEF holds the flop (the platform reads it itself).
  FLOP_LEFS := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
  FLOP_LIBS :=
  FLOP_CDLS :=
  FLOP_GDS :=
else ifeq ($(FLOP),skaff)
  FLOP_CELLS := $(addprefix skaff_,$(SKAFF_CELLS))
  FLOP_DEFINES :=
  FLOP_LEFS := $(foreach c,$(SKAFF_CELLS),$(or $(SKAFF_LEF_$(c)),$(call skaff_cell_dir,$(c))/skaff_$(c).lef))
  FLOP_LIBS := $(foreach c,$(SKAFF_CELLS),$(or $(SKAFF_LIB_$(c)),$(call skaff_cell_dir,$(c))/skaff_$(c)__$(SKAFF_LIB_CORNER).lib))
  FLOP_CDLS := $(foreach c,$(SKAFF_CELLS),$(call skaff_cell_dir,$(c))/skaff_$(c).cdl)
  FLOP_GDS := $(foreach c,$(SKAFF_CELLS),$(SKAFF_GDS_DIR)/skaff_$(c).gds)
else
  $(error FLOP must be skaff or kit, not '$(FLOP)')
endif
