# ------------------------------------------------------------------------------------------
# pt_ctrl.mk   the chain's conversion sequence through the stock flow
# ------------------------------------------------------------------------------------------

# ---- Design ----
export DESIGN_NAME   = pt_ctrl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pt_ctrl.sv $(PROJECT_ROOT)/rtl/pt_sync.sv

include $(PROJECT_FLOW)/config.mk

# ---- Floorplan ----
# The power ring needs a core of 100 um or more, 20 um inside the die. The core's corners
# lie on the site grid (0.48 um by 3.78 um).
export DIE_AREA  = 0 0 141 146
export CORE_AREA = 20.16 22.68 120.48 124.74
