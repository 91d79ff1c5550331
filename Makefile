# HOOT build

CELLS := hoot_bias hoot_stage hoot_rings hoot_qnp hoot_drive hoot_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. xschem needs a writable ~/.xschem.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $*.sch
	@test -s $@

clean:
	rm -rf build
