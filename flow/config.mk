# Trim logic on IHP SG13G2

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = tnull_trim
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../logic/tnull_trim.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area, because the 50 ns clock leaves most of the period free
export ABC_AREA = 1

# Corners
# Timing repair sees both of the platform's Liberty corners (SLOW_LIB_FILES
# and FAST_LIB_FILES), not only the typical one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
