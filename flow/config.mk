# islet_ctrl for the ORFS ihp-sg13g2 platform

ISLET_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
ISLET_ROOT := $(realpath $(ISLET_FLOW)/..)

export DESIGN_NAME = islet_ctrl
export DESIGN_NICKNAME = islet_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ISLET_ROOT)/rtl/islet_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ISLET_FLOW)/islet_ctrl.sdc

# Floorplan
# The core margin of 17.5 um holds the platform's power ring.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 17.5 17.5 122.5 122.5
export PLACE_DENSITY = 0.55

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cells' own grid, and a lighter layer adjustment, route in a
# third of the platform's time.
export MAKE_TRACKS = $(ISLET_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ISLET_FLOW)/fastroute.tcl

# Fill
# Decap cells are left out, as fill goes in after detailed routing and they
# are only clean when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
