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
export DIE_AREA = 0 0 100 100
export CORE_AREA = 18.24 18.9 81.6 79.38
export PLACE_DENSITY = 0.6

# PORTS
# Each comparator drives q from a NAND latch of 1 um devices, which is slow into the three or
# more gate inputs of the majority votes. Every input therefore gets one buffer, and the code
# outputs are driven by their registers.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sg13g2_buf_2

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too, so leaves take at most 8 sinks. The
# smallest buffers keep the tree's power down, and their insertion delay gives the thermometer
# part of its setup time at the slow corner.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 \
  -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 -dont_use_dummy_load -repair_clock_nets

# SYNTHESIS
# The vote ahead of the word register has no slack to spare at the slow corner, so the logic is
# mapped without the non-inverting AND, OR and AND-OR gates, whose second stage costs a gate delay.
export DONT_USE_CELLS += sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 sg13g2_or4_1 sg13g2_or4_2 \
  sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 \
  sg13g2_a21o_1 sg13g2_a21o_2

# REPAIR
# At the slow corner the thermometer's setup and hold window is 0.13 to 0.23 ns wide at each word
# register, so hold is repaired to zero slack only, and with buffers, because the kit's delay
# cells take 0.27 ns and more there. The setup repair sized the input buffers up to buf_16,
# whose input loads the comparator's latch, so the two largest buffers are left out.
export HOLD_SLACK_MARGIN = 0.0
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 \
  sg13g2_buf_8 sg13g2_buf_16

# ROUTING
# The platform's tracks miss the cells' 0.48 x 0.42 grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells can break the kit's M1.b rule, so the rows are filled with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
