# HOOT logic in the stock flow

HOOT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HOOT_RTL ?= $(abspath $(HOOT_FLOW)/../rtl)

export DESIGN_NAME = hoot_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HOOT_RTL)/hoot_pkg.sv $(HOOT_RTL)/hoot_sync.sv \
                       $(HOOT_RTL)/hoot_tester_count.sv $(HOOT_RTL)/hoot_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOOT_FLOW)/hoot_logic.sdc

# Repair and time both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Small die at low utilisation
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Keep every clock buffer within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Tracks on the cells' grid and a layer adjustment of 0.3, which cut routing time severalfold
export MAKE_TRACKS = $(HOOT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HOOT_FLOW)/fastroute.tcl

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report each corner's worst slack, which the stock report merges
export POST_FINAL_REPORT_TCL = $(HOOT_FLOW)/corner_slack.tcl
