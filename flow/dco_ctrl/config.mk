# dco_ctrl through the kit's stock OpenROAD flow

export DESIGN_NAME = dco_ctrl
export DESIGN_NICKNAME = dco_ctrl
export PLATFORM = ihp-sg13g2

# DESIGN_CONFIG must be given as an absolute path
export DCO_CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export DCO_CTRL_ROOT := $(abspath $(DCO_CTRL_FLOW)/../..)

export VERILOG_FILES = $(DCO_CTRL_ROOT)/rtl/mash11.sv $(DCO_CTRL_ROOT)/rtl/dco_ctrl.sv
export SDC_FILE = $(DCO_CTRL_FLOW)/constraint.sdc

# SDC_FILE is unset by the time the tree is built, so the hook reads the SDC under its own name
export DCO_CTRL_SDC = $(DCO_CTRL_FLOW)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(DCO_CTRL_FLOW)/io.tcl
export MAKE_TRACKS = $(DCO_CTRL_FLOW)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, against the SDC read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DCO_CTRL_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(DCO_CTRL_FLOW)/fastroute.tcl

# fill without the kit's decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(DCO_CTRL_FLOW)/fill.tcl
