# The block: skaff_shift16, a 16-bit scan shift register of the four release flops and kit glue,
# from Verilog to an extracted netlist that shifts the spec's pattern at 0.3 V. `make -C block` (top Makefile: `make block`)
# runs every step; each step is a target of its own and stops make on a miss:
#   spec     the SDC and corner-RC copies equal spec/skaff.toml ([block])
#   flow     ORFS: synthesis, floorplan, placement, CTS, routing, merged GDS (at 1.2 V)
#   stripes  the routed DEF has a flop of each flop cell under a TopMetal1 stripe of the grid
#            (issue 5; the flow places one of each under VDD and one under VSS,
#            scripts/flops_under_stripes.tcl)
#   sta      OpenSTA on the routed netlist at each timing corner (cells.mk STA_CORNERS: tt, ss, ff
#            at 1.2 V), with the corner's Liberty and the routed SPEF times the corner's RC
#            scale: no violation at any corner
#   drc      the kit's DRC of the merged GDS (full rule set, --no_density): zero markers
#   lvs      the kit's LVS of the merged GDS against the routed Verilog written as CDL
#   extract  Magic: the merged GDS (kit cells as transistors) with parasitic C to ground
#   shift    ngspice at 0.3 V, tt, 25 C: the pattern in and out through the scan chain, every
#            bit checked, then functional shifts, holds (en low) and the asynchronous reset
#   figures  this build's figures for reports/block.md (`skaff block report --write` writes it
#            from block/run/skaff and block/run/kit)
# The flip-flop cells and their views come from cells.mk: FLOP=skaff (default) builds with the
# four release cells on their double-height site; FLOP=kit with the kit's sg13g2_sdfrbpq_1
# (single height) on every bit. SKAFF_LIB_<cell> and SKAFF_LEF_<cell> (make
# variables or environment) replace a SKAFF cell's committed Liberty or LEF, e.g. with views
# under build/; with CI=true they stop make (switches.mk).
# `make views` prints the flop cells, their LEFs, the STA corners and each corner's Liberty files
# as chosen.
REPO := $(abspath ..)
BLOCK := $(abspath .)
PDK_ROOT ?= /opt/pdk
include $(BLOCK)/cells.mk
$(foreach c,$(STA_CORNERS),$(if $(KIT_LIB_$(c)),,$(error cells.mk: STA corner $(c) has no kit Liberty (KIT_LIB_$(c)))))
RUN := $(BLOCK)/run/$(FLOP)
TOP := skaff_shift16
SKAFF ?= $(REPO)/target/release/skaff
PYTHON_EXE ?= python3
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
RESULTS := $(RUN)/results/ihp-sg13g2/$(TOP)/base

CDL_MASTERS := $(STDCELL)/cdl/sg13g2_stdcell.cdl $(FLOP_CDLS)
FLOW_INPUTS := config.mk cells.mk src/$(TOP).v constraint.sdc rc_corners.tcl scripts/flops_under_stripes.tcl \
  $(FLOP_LIBS) $(FLOP_LEFS) $(FLOP_GDS)

.PHONY: all spec views draw flow stripes sta drc lvs extract shift figures clean
all: spec flow stripes sta drc lvs shift figures

views:
	@echo 'cells $(FLOP_CELLS)'
	@echo 'lefs $(FLOP_LEFS)'
	@echo 'sta_corners $(STA_CORNERS)'
	@$(foreach c,$(STA_CORNERS),echo 'sta_libs $(c) $(call sta_libs_at,$(c))';)

spec:
	$(SKAFF) block check-spec --dir $(BLOCK)

# Each SKAFF cell's GDS as `skaff draw` writes it now (the drawing depends on more than one
# source file); build/gds is touched only when a drawing changed, so the flow reruns only then.
# Only `flow` draws: `skaff draw` sizes in fixed folders, so two draws must not run side by side
# (the later steps, which the tests run side by side, take the GDS as it is).
draw:
ifeq ($(FLOP),skaff)
	mkdir -p $(RUN)/draw $(SKAFF_GDS_DIR)
	for c in $(SKAFF_CELLS); do \
	  $(SKAFF) draw $$c --profile $(SKAFF_PROFILE) -o $(RUN)/draw > /dev/null || exit 1; \
	  cmp -s $(RUN)/draw/skaff_$$c.gds $(SKAFF_GDS_DIR)/skaff_$$c.gds \
	    || cp $(RUN)/draw/skaff_$$c.gds $(SKAFF_GDS_DIR)/skaff_$$c.gds || exit 1; \
	done
$(FLOP_GDS):
	$(MAKE) --no-print-directory draw
endif

# ORFS from a clean run folder: its own make does not notice a changed config.
# flow.vars holds the variables that choose the inputs, so that a change of them reruns the flow.
FLOW_VARS = FLOP=$(FLOP) LIBS=$(FLOP_LIBS) LEFS=$(FLOP_LEFS)
flow: draw
	mkdir -p $(RUN)
	echo '$(FLOW_VARS)' | cmp -s - $(RUN)/flow.vars || echo '$(FLOW_VARS)' > $(RUN)/flow.vars
	$(MAKE) --no-print-directory $(RUN)/flow.ok
$(RUN)/flow.vars:
	mkdir -p $(RUN)
	echo '$(FLOW_VARS)' > $@
$(RUN)/flow.ok: $(FLOW_INPUTS) $(RUN)/flow.vars
	rm -rf $(RUN)/results $(RUN)/logs $(RUN)/objects $(RUN)/reports $@
	mkdir -p $(RUN)/xdg
	cd $(RUN) && XDG_RUNTIME_DIR=$(RUN)/xdg $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(BLOCK)/config.mk FLOP=$(FLOP) NUM_CORES=$(NUM_CORES) > $(RUN)/flow.out 2>&1 \
	  || { tail -30 $(RUN)/flow.out; echo "error: ORFS failed, see $(RUN)/flow.out"; exit 1; }
	ln -sf $(RESULTS)/6_final.gds $(RUN)/$(TOP).gds
	touch $@

stripes: $(RUN)/flow.ok
	$(SKAFF) block under-stripe --def $(RESULTS)/6_final.def $(addprefix --lef ,$(FLOP_LEFS)) $(addprefix --cell ,$(FLOP_CELLS))

# Per corner: the routed SPEF times the corner's RC scale (spec [block] corner_rc), then OpenSTA
# with that corner's Liberty; the verdict judges all corners together and names each failing one.
define sta_at
	$(SKAFF) block spef --corner $(1) --spef $(RESULTS)/6_final.spef -o $(RUN)/sta/$(1).spef
	STA_CORNER=$(1) STA_LIBS="$(call sta_libs_at,$(1))" STA_NETLIST=$(RESULTS)/6_final.v \
	  STA_SDC=$(BLOCK)/constraint.sdc STA_SPEF=$(RUN)/sta/$(1).spef STA_TOP=$(TOP) \
	  sta -no_init -exit $(BLOCK)/scripts/sta.tcl > $(RUN)/sta/$(1).txt 2>&1 \
	  || { tail -5 $(RUN)/sta/$(1).txt; echo "error: OpenSTA failed at $(1), see $(RUN)/sta/$(1).txt"; exit 1; }

endef
sta: $(RUN)/flow.ok
	rm -rf $(RUN)/sta && mkdir -p $(RUN)/sta
	$(foreach c,$(STA_CORNERS),$(call sta_at,$(c)))
	$(SKAFF) block check-sta $(foreach c,$(STA_CORNERS),--report $(c)=$(RUN)/sta/$(c).txt)

drc: $(RUN)/flow.ok
	$(PYTHON_EXE) $(REPO)/signoff/drc.py $(RUN)/$(TOP).gds $(TOP) $(RUN)/drc --flat > $(RUN)/drc.out; \
	  rc=$$?; tail -1 $(RUN)/drc.out; exit $$rc

lvs: $(RUN)/flow.ok
	mkdir -p $(RUN)/lvs
	$(SKAFF) block cdl --verilog $(RESULTS)/6_final.v --masters $(subst $(space),$(comma),$(strip $(CDL_MASTERS))) -o $(RUN)/lvs/$(TOP).cdl
	$(PYTHON_EXE) $(REPO)/signoff/lvs.py $(RUN)/$(TOP).gds $(RUN)/lvs/$(TOP).cdl $(TOP) $(RUN)/lvs > $(RUN)/lvs.out; \
	  rc=$$?; grep -v '^device ' $(RUN)/lvs.out; exit $$rc

extract: $(RUN)/extract/$(TOP).spice
$(RUN)/extract/$(TOP).spice: $(RUN)/flow.ok $(BLOCK)/scripts/extract.tcl
	rm -rf $(RUN)/extract && mkdir -p $(RUN)/extract
	$(PYTHON_EXE) $(BLOCK)/scripts/strip_fill.py $(RUN)/$(TOP).gds $(RUN)/extract/$(TOP)_nofill.gds
	cd $(RUN)/extract && SKAFF_GDS=$(TOP)_nofill.gds SKAFF_TOP=$(TOP) \
	  magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc $(BLOCK)/scripts/extract.tcl \
	  < /dev/null > magic.out 2>&1 || { tail -20 magic.out; exit 1; }
	test -s $@

shift: $(RUN)/extract/$(TOP).spice
	$(SKAFF) block shift --netlist $(RUN)/extract/$(TOP).spice --dir $(RUN)/shift

# This build's figures for reports/block.md (skaff block report) from the outputs of sta and
# shift, which `all` runs first: area from the routed DEF and the LEFs, WNS/TNS per corner, the
# shift's verdict.
figures:
	$(SKAFF) block figures --def $(RESULTS)/6_final.def $(addprefix --lef ,$(sort $(STDCELL)/lef/sg13g2_stdcell.lef $(FLOP_LEFS))) \
	  $(addprefix --cell ,$(FLOP_CELLS)) $(foreach c,$(STA_CORNERS),--report $(c)=$(RUN)/sta/$(c).txt) \
	  --netlist $(RUN)/extract/$(TOP).spice --shift-out $(RUN)/shift/shift.out -o $(RUN)/figures.txt

clean:
	rm -rf $(BLOCK)/run

empty :=
space := $(empty) $(empty)
comma := ,
