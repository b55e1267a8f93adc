# ORFS configuration of the trim search logic
BENCH_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(BENCH_DIR)/../../rtl/trim_search.sv)
export SDC_FILE = $(BENCH_DIR)/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair at both corners, with some hold margin over the 5% derate in the SDC
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Liberty allows a fanout of 8, and that binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, which the platform's own tracks miss: 0.48 um sites across and
# 0.42 um (a ninth of a row) up.
export MAKE_TRACKS = $(BENCH_DIR)/tracks.tcl
export FASTROUTE_TCL = $(BENCH_DIR)/fastroute.tcl

# Pins go on the top and bottom edges only. On the left and right edges a Metal3 pin can land
# on the via stacks that join the Metal1 rails to the ring, which the router then fights for
# many iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
