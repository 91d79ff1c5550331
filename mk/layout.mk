# HOOT drawn ring pair

LAYOUT_DIR := build/layout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r

.PHONY: layout layout-png pulling

layout: $(LAYOUT_DIR)/hoot_rings.gds

# Draw hoot_stage and hoot_rings into one GDS
$(LAYOUT_DIR)/hoot_rings.gds: layout/hoot_rings.py
	@mkdir -p $(@D)
	$(KLAYOUT_RUN) layout/hoot_rings.py -rd out=$@

# Picture for the documents, committed
layout-png: doc/hoot_rings.png

doc/hoot_rings.png: $(LAYOUT_DIR)/hoot_rings.gds layout/hoot_rings_png.py
	$(KLAYOUT_RUN) layout/hoot_rings_png.py -rd gds=$< -rd png=$@

# Ring 1's frequency against ring 2's phase, with both rings slow, outside CI
pulling: layout netlists
	signoff extract signoff/hoot_rings.toml hoot_rings
	python3 layout/pulling.py
