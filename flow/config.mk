FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = column_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/column_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# the platform reads the period from the text of the sdc, which holds it in a variable
export ABC_CLOCK_PERIOD_IN_PS = 500000

# floorplan
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# corners, with typ for the power report
export CORNERS = slow typ fast
export HOLD_SLACK_MARGIN = 0.3

# timing repair after the tree moves to post_cts.tcl, where the port delays follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export COLUMN_SDC = $(SDC_FILE)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
