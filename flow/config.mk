# ------------------------------------------------------------------------------------------
# config.mk   stock flow settings shared by pt_ctrl and pt_head
# ------------------------------------------------------------------------------------------
# Included by pt_ctrl.mk and pt_head.mk. PROJECT_ROOT (the project) and PROJECT_FLOW (this
# folder) are set by flow/run.tcl.

# ---- Design ----
export PLATFORM           = ihp-sg13g2
export SDC_FILE           = $(PROJECT_FLOW)/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ----
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan ----
export PLACE_DENSITY = 0.60

# ---- Clock tree ----
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Repair ----
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ---- Routing ----
# The platform's tracks miss the cells' grid: these pitches route clean and faster.
export MAKE_TRACKS   = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---- Final checks and timing ----
export PRE_FINAL_REPORT_TCL  = $(PROJECT_FLOW)/final_checks.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/final_timing.tcl
