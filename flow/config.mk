FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export CALIBRATION_SDC = $(FLOW_SOURCE)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 also binds the clock nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# The stock call balances the gate's latch against the gated tree with a
# chain of delay buffers, which keep toggling while the block is idle. The
# latch needs no such balance at 200 MHz, so the call is spelled out here
# with -no_insertion_delay and a small root buffer.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -buf_list {$(CTS_BUF_LIST)} -root_buf sg13g2_buf_2 -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_report.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
export OR_SEED = 7

# No decap cells in the fill on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
