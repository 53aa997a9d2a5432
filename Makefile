# SKAFF: the flow's steps as targets. `make all` sets up and runs the main job on the default
# profile (sensor-0v3); `make test` runs the tests in CI's order and stops at the first miss.
PROFILE ?= sensor-0v3
CELLS   ?= dfr_1
SKAFF   := target/release/skaff
# bash, for its `time`: each test step prints its wall time and the CPU seconds of every
# process it ran (user + system), and what ngspice simulated in it (the ledger every ngspice
# run appends to, crates/skaff/src/spice/ledger.rs), so that CI shows where its time goes.
SHELL   := bash
STEP_TIME = TIMEFORMAT="== step $(1): %R s wall, %U s user + %S s system CPU"
LEDGER  := build/cost/ngspice.tsv
STEP_NGSPICE = awk -F'\t' -v step=$(1) '{p+=$$1; t+=$$2; n+=$$3} END {printf "== step %s: ngspice %d processes, %d transients, %d time points\n", step, p, t, n}' $(LEDGER) 2>/dev/null || echo "== step $(1): ngspice 0 processes, 0 transients, 0 time points"

.PHONY: all build gds views records test release-check block clean

all: views

build:
	cargo build --release

gds: build
	$(SKAFF) draw all --profile $(PROFILE) -o build/gds

views: gds
	for c in $(CELLS); do $(SKAFF) views $$c --profile $(PROFILE) || exit 1; done

# The Monte Carlo gate's record of one cell (crates/skaff/src/mc/record.rs): every run of spec
# [mc] simulated, tests/cases/mc/gate/skaff_<cell>__<profile>.txt written whole. CI checks the
# record and simulates its first runs again; release-check simulates them all. The records of
# the Liberty's regeneration sample (tests/cases/liberty/regen/) and convergence sample are
# written by the release check's Liberty step (build/tests/liberty/, committed once judged).
records: build
	@test -n "$(CELL)" || { echo "make records: name the cell, as CELL=dfr_1 PROFILE=sensor-0v3"; exit 1; }
	$(SKAFF) mc $(CELL) --profile $(PROFILE) --record

# CI's order: the unit tests of every crate and of the binaries, then the central cell's
# sign-off, the provenance of every committed view (its digests against the inputs now), the
# routed block, the Liberty arcs, the Monte Carlo gate and the rest. Each step is one test
# binary; make stops at the first that fails. What CI runs and what only the release check
# runs: README.md, "What CI runs".
TEST_ORDER = spec sizing cli cell_signoff fold_stress extract function provenance block liberty mc report

test:
	rm -f $(LEDGER); $(call STEP_TIME,unit tests); time cargo test --workspace --lib --bins -- --test-threads=4 || exit 1; $(call STEP_NGSPICE,unit-tests)
	$(call STEP_TIME,geom and gds); time cargo test -p geom -p gds
	rm -f build/tests/liberty/cost.txt
	for t in $(TEST_ORDER); do rm -f $(LEDGER); $(call STEP_TIME,$$t); time cargo test -p skaff --test $$t -- --test-threads=4 || exit 1; \
	  $(call STEP_NGSPICE,$$t); \
	  if [ $$t = liberty ]; then echo "== characterization cost of the corners the liberty step ran"; cat build/tests/liberty/cost.txt; fi; done

# Everything CI does not repeat on every landing: every corner of every cell regenerated in
# full (byte for byte the committed file), every hand bench at every corner, every run of the
# Monte Carlo gate records (byte for byte the committed records), the reports
# measured anew with their kit columns and setup and hold spreads, the block's cut plants and the
# block built with the kit's flops (the kit column of reports/block.md). It must pass before a
# release is cut; FIGURES.md's cost table names its last green run.
RELEASE_TESTS = liberty mc report

release-check: build
	for t in $(RELEASE_TESTS); do rm -f $(LEDGER); $(call STEP_TIME,release $$t); time SKAFF_RELEASE_CHECK=1 cargo test -p skaff --test $$t -- --test-threads=4 || exit 1; \
	  $(call STEP_NGSPICE,release-$$t); done
	for f in skaff kit; do rm -f $(LEDGER); $(call STEP_TIME,release block $$f); time SKAFF_RELEASE_CHECK=1 SKAFF_BLOCK_FLOP=$$f cargo test -p skaff --test block -- --test-threads=4 || exit 1; \
	  $(call STEP_NGSPICE,release-block-$$f); done

# The routed block (block/Makefile): ORFS, STA, DRC, LVS, extraction, the 0.3 V shift.
block: build
	$(MAKE) -C block SKAFF=$(abspath $(SKAFF))

clean:
	rm -rf build target
