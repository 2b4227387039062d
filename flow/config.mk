# cal_sar on ihp-sg13g2, stock sg13g2_stdcell (run by flow/run.sh)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# OpenROAD's threads spin at every step, and a 100-cell block gains nothing from more than two. With
# all eight, global placement took 45 s instead of under one while one ngspice run shared the machine.
# Under signoff, flow/run.sh passes the one core that signoff grants.
export NUM_CORES = 2

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

# Sources
# SYNTH_HDL_FRONTEND = slang makes the flow read the SystemVerilog with read_slang, which this
# yosys has built in.
export VERILOG_FILES = $(ROOT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cal_sar.sdc

# Corners
# The flow repairs and reports both corners in one session. Synthesis maps at typical. The 5 %
# derate is in the SDC.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock 17.5 um core margin holds the platform's TopMetal1 and TopMetal2 power rings.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 applies to the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cells' grid and a layer adjustment of 0.3 in place of the platform's 0.05 cut global
# and detailed routing from 35 s to 12 s. The decap cells are left out of the fill, and the fillers
# are placed before detailed routing.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route_fill.tcl

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
