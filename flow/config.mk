FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc

# The CTS stage unsets SDC_FILE, so the post-CTS hook finds the constraints under this name.
export TRIM_SAR_SDC = $(FLOW_DIR)/trim_sar.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# FLOORPLAN
# The power ring needs a core of about 100 um or more.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 22.5 22.5 127.5 127.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty limits every net, the tree's too, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
