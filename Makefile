# HOOT build

CELLS := hoot_bias hoot_stage hoot_rings hoot_qnp hoot_drive hoot_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CONFIG := signoff/hoot.toml

.PHONY: all netlists setup test test-measure sim-tt skew cpu-time ramp rings-limit crossings clean

all: netlists cosim model logic-bench-build layout extracted

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. xschem needs a writable ~/.xschem.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/logic_bench.mk
include mk/flow.mk
include mk/datasheet.mk

# Install the test runner and numpy on a fresh machine
setup:
	@python3 -c 'import pytest, numpy' 2>/dev/null || python3 -m pip install -q pytest numpy

# Unit tests of the measurements and the logic
test: test-measure test-logic test-cosim

test-measure: setup
	python3 -m pytest -v tests

# Main bench at the typical corner
sim-tt: all
	signoff sim $(CONFIG) convert --corner tt

# Recorded runs, outside CI
skew: all
	signoff sim $(CONFIG) convert --corner tt --at skew=-40n,40n
	signoff sim $(CONFIG) convert --corner ss_cold --at skew=-40n,40n

cpu-time: all
	python3 scripts/cpu_time.py $(CONFIG) convert 14.05 tt ss_cold

# The four corners run side by side, one thread each.
ramp: all
	signoff sim records/hoot_records.toml ramp

rings-limit: all
	signoff sim records/hoot_records.toml rings_limit --samples 0

# Each block's shortest bench at the crossings of the ranges
CROSSINGS := ff_hot_low ss_cold_bcs ff_hot_wcs
crossings: all
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in ring_noise rings startup convert; do \
	    signoff sim records/hoot_crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; \
	exit $$status

tests/cases/ramp100.txt: scripts/make_ramp.py
	python3 scripts/make_ramp.py $@

clean:
	rm -rf build
