# ==========================================================================
# config.mk                      sbq_cal in the stock ORFS flow
# ==========================================================================
# SBQ_ROOT is the project's root, set by scripts/flow.sh.

export DESIGN_NAME     = sbq_cal
export DESIGN_NICKNAME = sbq_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(SBQ_ROOT)/rtl/sbq_cal.sv
export SDC_FILE        = $(SBQ_ROOT)/flow/sbq_cal.sdc
export SBQ_SDC         = $(SBQ_ROOT)/flow/sbq_cal.sdc

# ---- corners -----------------------------------------------------------------

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement -------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SBQ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(SBQ_ROOT)/flow/fastroute.tcl

# ---- clock tree and repair ---------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SBQ_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.05

# ---- finish ------------------------------------------------------------------

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
