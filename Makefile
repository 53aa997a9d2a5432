# SKAFF: the flow's steps as targets. `make all` sets up and runs the main job on the default
# profile (sensor-0v3); `make test` runs the tests in CI's order and stops at the first miss.
PROFILE ?= sensor-0v3
CELLS   ?= dfr_1
SKAFF   := target/release/skaff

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
	cargo test --workspace --lib --bins -- --test-threads=4
	cargo test -p geom -p gds
	for t in $(TEST_ORDER); do cargo test -p skaff --test $$t -- --test-threads=4 || exit 1; done

# The routed block (block/Makefile): ORFS, STA, DRC, LVS, extraction, the 0.3 V shift.
block: build
	$(MAKE) -C block SKAFF=$(abspath $(SKAFF))

clean:
	rm -rf build target
