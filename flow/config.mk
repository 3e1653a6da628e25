# LNA control logic on the stock ihp-sg13g2 flow

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/lna_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both corners, the slow and the fast one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Leave room for the stock grid's top-metal straps, which need about 55 um
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# Use tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
