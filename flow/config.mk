# ------------------------------------------------------------------------------
# config.mk  ORFS design configuration of copsteer_logic
# ------------------------------------------------------------------------------

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = copsteer_logic
export DESIGN_NICKNAME    = copsteer_logic
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT)/rtl/copsteer_lfsr.sv \
                            $(PROJECT)/rtl/copsteer_prdem.sv \
                            $(PROJECT)/rtl/copsteer_logic.sv
export SDC_FILE           = $(PROJECT)/flow/copsteer_logic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# These are the kit's nearest libraries to the analog corners (1.14 V and
# 1.26 V), and both lie outside them. 1.08 V at 125 C is slower than 1.14 V
# at -40 C, and 1.32 V at -40 C is faster than 1.26 V at 85 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT)/flow/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export OR_SEED   = 1
export NUM_CORES = 2
