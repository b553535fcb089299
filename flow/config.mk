HEBQUILL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HEBQUILL_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2

export DESIGN_NAME = hebquill_dsp
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HEBQUILL_FLOW)/../rtl/hebquill_dsp.sv
export VERILOG_INCLUDE_DIRS = $(HEBQUILL_FLOW)/../rtl
export SDC_FILE = $(HEBQUILL_FLOW)/constraint.sdc

# Area mapping, because the clock period leaves more than half of it as slack and every cell
# saved shortens detailed routing, the longest step
export ABC_AREA = 1

# One thread, because the flow shares the machine with the analog benches
export NUM_CORES = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HEBQUILL_PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(HEBQUILL_PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so ours follow it (0.48 um across, 0.42 um up).
export MAKE_TRACKS = $(HEBQUILL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HEBQUILL_FLOW)/fastroute.tcl

# Fillers only. The flow places them after detailed routing, where decap cells are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
