# Encoder on ihp-sg13g2, for OpenROAD-flow-scripts (flow/run_flow.sh)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = clare_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/logic/clare_encoder.sv
export SDC_FILE = $(FLOW_DIR)/clare_encoder.sdc

# Corners
# Repair sees both ends of the kit's range, not the typical library alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
# The cells take about 1100 um2. The core is wider than they need because the grid's
# TopMetal straps do not fit in one under 54 um (PDN-0185).
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid (0.48 um sites, 0.42 um row pitch) in place of the platform's.
# With them and a 0.3 layer adjustment, global and detailed routing took 8 s instead of 21 s.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold past zero, so the 5 % derate of the sign-off timing still passes at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# Filler only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
