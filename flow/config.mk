# Konlad SAR controller in the stock flow

export DESIGN_NAME = konlad_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/konlad_sar.sv)
export SDC_FILE = $(DESIGN_DIR)/konlad_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40

# Clock tree
# Liberty's fanout limit of 8 holds for the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
# The platform's tracks miss the cell grid, so run.sh writes tracks on 0.48 x 0.42 um into
# the run folder. An empty FASTROUTE_TCL makes the flow take ROUTING_LAYER_ADJUSTMENT instead.
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
