# SKAFF: the flow's steps as targets. `make all` sets up and runs the main job on the default
# profile (sensor-0v3); `make test` runs the tests in CI's order and stops at the first miss.
PROFILE ?= sensor-0v3
CELLS   ?= dfr_1
SKAFF   := target/release/skaff
# bash, for its `time`: each test step prints its wall time and the CPU seconds of every
# process it ran (user + system), so that CI shows where its time goes.
SHELL   := bash
STEP_TIME = TIMEFORMAT="== step $(1): %R s wall, %U s user + %S s system CPU"

.PHONY: all build gds views test block clean

all: views

build:
	cargo build --release

gds: build
	$(SKAFF) draw all --profile $(PROFILE) -o build/gds

views: gds
	for c in $(CELLS); do $(SKAFF) views $$c --profile $(PROFILE) || exit 1; done

# CI's order: the unit tests of every crate and of the binaries, then the central cell's
# sign-off (and the routed block), then its Liberty arcs, then the rest; last the reports'
# figures against a fresh run (with the Monte Carlo gate). Each step is one test binary;
# make stops at the first that fails.
TEST_ORDER = spec sizing cli cell_signoff extract function block liberty mc report

test:
	$(call STEP_TIME,unit tests); time cargo test --workspace --lib --bins -- --test-threads=4
	$(call STEP_TIME,geom and gds); time cargo test -p geom -p gds
	rm -f build/tests/liberty/cost.txt
	for t in $(TEST_ORDER); do $(call STEP_TIME,$$t); time cargo test -p skaff --test $$t -- --test-threads=4 || exit 1; \
	  if [ $$t = liberty ]; then echo "== characterization cost of the corners the liberty step ran"; cat build/tests/liberty/cost.txt; fi; done

# The routed block (block/Makefile): ORFS, STA, DRC, LVS, extraction, the 0.3 V shift.
block: build
	$(MAKE) -C block SKAFF=$(abspath $(SKAFF))

clean:
	rm -rf build target
