FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = cal_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners: setup at the slow one, hold at the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold margin 0.05: at 0.1 the repair also put delay cells between the stages of both synchronisers
# (hold slack 0.135 ns); at 0.05 only the input paths get them (hold slack 0.066 ns, setup unchanged).
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: a small block of some 40 registers; the platform's core margin holds the power rings.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing: tracks on the cells' grid (0.48 x, 0.42 y) on Metal1 to Metal5 and a lighter layer adjustment.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed before detailed routing so that the router sees them.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
