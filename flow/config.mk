FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# At 30 % and at 31 % the router left met3 patches under the minimum area
# (m3.6) beside the pins of the die's right edge; 32 % gives a 69.0 um die.
export CORE_UTILIZATION = 32
export PLACE_DENSITY = 0.6

# HAND-PLACED CELLS
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
# Port buffers would sit ahead of the delay chains and behind the qualifier
# drivers, which the macro drives and loads directly.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# hold is driven straight from control_driver in the macro, so only clk gets
# a tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
