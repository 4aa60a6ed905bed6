# edge_counter through the stock ORFS flow on ihp-sg13g2; run.sh sets PROJECT_ROOT
export DESIGN_NAME = edge_counter
export DESIGN_NICKNAME = edge_counter
export PLATFORM = ihp-sg13g2
export NUM_CORES ?= 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/synchroniser.sv $(PROJECT_ROOT)/rtl/edge_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# both corners repaired and reported
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers without decaps, no metal fill, no IR drop analysis
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
