# ------------------------------------------------------------------------------------------
# config.mk   pt_ctrl through the stock flow on ihp-sg13g2
# ------------------------------------------------------------------------------------------
# PROJECT_ROOT (the project) and PROJECT_FLOW (this folder) are set by flow/run.tcl.

# ---- Design ----
export DESIGN_NAME        = pt_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pt_ctrl.sv $(PROJECT_ROOT)/rtl/pt_ring_counter.sv $(PROJECT_ROOT)/rtl/pt_sync.sv
export SDC_FILE           = $(PROJECT_FLOW)/pt_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC aims at the ring domain, the tightest clock (the platform would take clk's 10 ns).
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ---- Corners ----
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan ----
# The power ring needs a core of 100 um or more, 20 um inside the die. The core's corners
# lie on the site grid (0.48 um by 3.78 um); 533 cells fill about half of it.
export DIE_AREA      = 0 0 180 180
export CORE_AREA     = 20.16 22.68 159.84 158.76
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
