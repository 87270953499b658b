# SEQUENCER ON THE STOCK ORFS FLOW
# Paths count from this file's folder, so that the flow can run from any work folder.
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's own Liberty, the same views that the readout times against.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
# The platform's power grid needs a core about 54 um wide (ring and TopMetal1 straps),
# so the utilisation is kept low enough to give the cells that much.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Plain fill only, with no decap cells. Fill goes in after detailed routing, so the
# router never checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed for the detailed router, so that every run draws the same layout.
export OR_SEED = 42
