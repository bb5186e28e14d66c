flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/encoder.sdc

# the flow drops SDC_FILE before the post-tree hook runs
export ENCODER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
