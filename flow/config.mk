# The sequencer through the kit's stock OpenROAD flow ($FLOW_HOME) on sg13g2_stdcell. flow/run.sh
# runs it; the settings below that are not the flow's defaults each avoid a known trap of the stock
# flow on IHP, or follow from the block's size.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

# SYNTHESIS
# The RTL as written, read by Yosys's built-in SystemVerilog front end (read_slang).
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The same SDC under a name of the project's: the flow unsets SDC_FILE before the clock tree.
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs both of the platform's Liberty corners (SLOW_LIB_FILES, 1.08 V and 125 C;
# FAST_LIB_FILES, 1.32 V and -40 C), with 0.1 ns of margin on hold.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 140 cells. The platform's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
# Tracks on the cells' grid, 0.48 um across and 0.42 um up, Metal1 to Metal5.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired after the tree in flow/post_cts.tcl, with the SDC read again for the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
# Global routing with a layer adjustment of 0.3 on Metal2 to Metal5.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fill cells alone, no decap cells (the kit's rule M1.b).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Two threads: other work shares the machine.
export NUM_CORES = 2
