HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(HERE)/..)

# DESIGN
export DESIGN_NAME = sd_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT)/rtl/sd_ctrl.sv
export SDC_FILE = $(HERE)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The logic sits inside the modulator macro and needs no ring of its own. The
# platform's ring wants a core of about 100 um, where these cells cover about
# 1,250 um^2, so pdn.tcl draws rails and straps only.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PDN_TCL = $(HERE)/pdn.tcl
export MAKE_TRACKS = $(HERE)/make_tracks.tcl
export PLACE_DENSITY = 0.70

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTE
export FASTROUTE_TCL = $(HERE)/fastroute.tcl
# Filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# MACHINE
export NUM_CORES = 2
