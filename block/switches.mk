# Input switches (crates/skaff/src/switches.rs): SKAFF_LIB and SKAFF_LEF replace the committed
# Liberty and LEF of skaff_dfr_1. They serve work by hand; with CI=true either one set, in the
# environment or on make's command line, stops make naming it. Included before their defaults.
MAKE_INPUT_SWITCHES := SKAFF_LIB SKAFF_LEF
$(foreach v,$(MAKE_INPUT_SWITCHES),$(if $(and $(filter true,$(CI)),$(filter-out undefined,$(origin $(v)))),\
  $(error $(v)=$($(v)) is set with CI=true: $(v) replaces a committed input; CI runs on the committed inputs only (unset $(v)))))
