# Input switches (crates/skaff/src/switches.rs): SKAFF_LIB_<cell> and SKAFF_LEF_<cell> replace
# the committed Liberty and LEF of a SKAFF cell of the block (cells.mk, SKAFF_CELLS). They serve
# work by hand; with CI=true any one set, in the environment or on make's command line, stops
# make naming it. Included by cells.mk once SKAFF_CELLS is known.
MAKE_INPUT_SWITCHES := $(foreach c,$(SKAFF_CELLS),SKAFF_LIB_$(c) SKAFF_LEF_$(c))
$(foreach v,$(MAKE_INPUT_SWITCHES),$(if $(and $(filter true,$(CI)),$(filter-out undefined,$(origin $(v)))),\
  $(error $(v)=$($(v)) is set with CI=true: $(v) replaces a committed input; CI runs on the committed inputs only (unset $(v)))))
