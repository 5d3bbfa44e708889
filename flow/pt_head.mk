# ------------------------------------------------------------------------------------------
# pt_head.mk   one probe's counters and frame through the stock flow
# ------------------------------------------------------------------------------------------

# ---- Design ----
export DESIGN_NAME   = pt_head
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pt_head.sv $(PROJECT_ROOT)/rtl/pt_ring_counter.sv \
                       $(PROJECT_ROOT)/rtl/pt_sync.sv

# ABC aims at the ring domains, the tightest clocks (the platform would take clk's 10 ns).
export ABC_CLOCK_PERIOD_IN_PS = 2500

include $(PROJECT_FLOW)/config.mk

# ---- Floorplan ----
# The power ring needs a core of 100 um or more, 20 um inside the die. The core's corners
# lie on the site grid (0.48 um by 3.78 um).
export DIE_AREA  = 0 0 161 165
export CORE_AREA = 20.16 22.68 140.16 143.64
