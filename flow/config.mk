export DESIGN_NAME = acl_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/acl_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/acl_seq.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring sits in the 20 um between core and die. The core stays at 100 um or more on each side
# after it is snapped to rows and sites (104.6 x 102.1 um), which the platform's power grid is drawn for.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The kit's fanout limit of 8 also holds on the clock net.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.10

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break rule M1.b in the kit's DRC deck, so the rows are filled with plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
