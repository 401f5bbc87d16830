FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = sacora_cal
export DESIGN_NICKNAME = sacora_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sacora_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The 100 ns clock leaves ample slack, so synthesis maps for area.
export ABC_AREA = 1

# SDC_FILE is no longer set when the CTS hooks run, so the path goes under a name of its own.
export SACORA_SDC = $(SDC_FILE)

# One thread on any host keeps the CPU total the same on a 2-core and an 8-core machine, and lowest.
export NUM_CORES = 1
export OR_SEED = 7

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 300 300
export CORE_AREA = 20 20 280 280
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export PLACE_DENSITY = 0.5

# A free site beside every cell makes pin access three times faster, because the router then resolves
# each cell's pins alone rather than whole rows of abutting cells.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break the kit's rule M1.b, so the gaps get fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINISH
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final.tcl
