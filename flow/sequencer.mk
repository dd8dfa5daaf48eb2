# ======================================================================================================
# sequencer.mk    OpenROAD flow settings of the sequencer
# ======================================================================================================

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export PROJECT_HOME       = $(abspath $(DESIGN_DIR)/..)
export VERILOG_FILES      = $(PROJECT_HOME)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset once the tree is built, so the repair after it reads the SDC by its own name.
export SDC_FILE           = $(DESIGN_DIR)/sequencer.sdc
export SEQUENCER_SDC      = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ------------------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------------------
STDCELL_LIB               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------------------------------
# The core margin holds the platform's power ring.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.45
export MAKE_TRACKS        = $(DESIGN_DIR)/tracks.tcl

# ------------------------------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------------------------------
# Liberty allows a fanout of 8, and the clock tree is held to it as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(DESIGN_DIR)/post_cts.tcl
# Hold is repaired with 100 ps to spare, because the repair runs on placement parasitics.
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
