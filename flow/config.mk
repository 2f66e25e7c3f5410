PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

# DESIGN
export DESIGN_NAME = clearshuffle_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,clearshuffle_logic.sv prbs15.sv barrel_shifter.sv clock_gate.sv)
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(PROJECT_DIR)/flow/clearshuffle_logic.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, which slows the detailed router.
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells as fill after detailed routing break the kit's rules, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
