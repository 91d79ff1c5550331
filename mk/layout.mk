# HOOT drawn ring pair

LAYOUT_DIR := build/layout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r

.PHONY: layout layout-png pulling extracted

layout: $(LAYOUT_DIR)/hoot_rings.gds

# Draw hoot_stage and hoot_rings into one GDS
$(LAYOUT_DIR)/hoot_rings.gds: layout/hoot_rings.py
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) layout/hoot_rings.py -rd out=$@

# Magic's extraction of the drawn cells, written by signoff, and the same netlists with
# each transistor's parallel fingers merged into one instance, which the benches simulate
EXTRACTED_DIR := build/extracted
DRAWN := hoot_stage hoot_rings

extracted: $(DRAWN:%=$(EXTRACTED_DIR)/merged/%.spice)

$(EXTRACTED_DIR)/magic.stamp: $(LAYOUT_DIR)/hoot_rings.gds $(DRAWN:%=build/netlist/%.spice) \
  build/netlist/hoot_buf.spice spice/hoot_ring.spice signoff/hoot_rings.toml
	signoff extract signoff/hoot_rings.toml -D stage_extracted= -D rings_extracted= $(DRAWN)
	@touch $@

$(EXTRACTED_DIR)/merged/%.spice: $(EXTRACTED_DIR)/magic.stamp scripts/merge_fingers.py
	@mkdir -p $(@D)
	python3 scripts/merge_fingers.py $(EXTRACTED_DIR)/$*.spice $@

# Picture for the documents, committed
layout-png: doc/hoot_rings.png

doc/hoot_rings.png: $(LAYOUT_DIR)/hoot_rings.gds layout/hoot_rings_png.py
	$(KLAYOUT_RUN) layout/hoot_rings_png.py -rd gds=$< -rd png=$@

# Ring 1's frequency against ring 2's phase, with both rings slow, outside CI
pulling: extracted
	python3 layout/pulling.py
