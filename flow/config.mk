FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)../rtl/encoder.sv
export SDC_FILE = $(FLOW_DIR)encoder.sdc

# Yosys' read_verilog stops at the return statement of the RTL's function, so the flow's slang frontend reads it.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export DIE_AREA = 0 0 130 130
export CORE_AREA = 18.24 18.9 111.84 111.3
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# ROUTING
# The platform's tracks miss the cells' 0.48 x 0.42 grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells can break the kit's M1.b rule, so the rows are filled with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
