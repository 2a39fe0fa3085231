export DESIGN_NAME = wavdrop_ctrl
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wavdrop_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/wavdrop_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The flow repairs one corner unless it is given both. Setup is judged slow and hold fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# About 300 cells and 3,000 um2 with the port buffers, so a core of about 85 um square.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# clock tree
# The kit's Liberty limits every fanout to 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid. These match it and route in a third of the time.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/wavdrop_ctrl/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/wavdrop_ctrl/fastroute.tcl

# Decap cells in the fill after routing leave violations, so the gaps get plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
