# the project root, from this file's own path
SCUMBLE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SCUMBLE_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SCUMBLE_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at the kit's slow and fast Liberty
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# synthesis at slow
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The power ring needs a core of 100 um or more, 20 um inside the die,
# so the die is far larger than the logic. The core lies on the site grid
# (0.48 um, rows of 3.78 um): 100.32 um x 102.06 um.
export DIE_AREA = 0 0 141 145
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.5

# pin sides for the macro's floorplan
export IO_CONSTRAINTS = $(SCUMBLE_ROOT)/flow/pins.tcl

# fanout limit of 8 on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(SCUMBLE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SCUMBLE_ROOT)/flow/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DETAILED_ROUTE_END_ITERATION = 20
export NUM_CORES = 2
