# Conversion control on the stock flow, ihp-sg13g2
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = conversion_control
export DESIGN_NICKNAME = conversion_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/conversion_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Synthesis
# ABC maps for the 0.5 ns from DONE and TH to HI/LO, not for the 10 ns clock.
export ABC_CLOCK_PERIOD_IN_PS = 500

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Floorplan
# The power ring needs a core of 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(PROJECT_DIR)/flow/pins.tcl

# Port buffers would cost 0.3 ns of the 0.5 ns path at slow.
export DONT_BUFFER_PORTS = 1

# Clock tree
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cell grid, so routing converges faster
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells in the fill break detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
