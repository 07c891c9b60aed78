# ==============================================================================
# config.mk  ORFS configuration of the phase sequencer
# ==============================================================================

SEQ_FLOW := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME        = gf_seq
export DESIGN_NICKNAME    = gf_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_FLOW)../rtl/gf_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)gf_seq.sdc

# Corners repaired by the flow
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 20 20 90 90
export PLACE_DENSITY      = 0.5
export MAKE_TRACKS        = $(SEQ_FLOW)make_tracks.tcl

# Clock tree and repair after it
# The Liberty fanout limit of 8 binds the clock tree too. Port budgets need
# the built tree, so the SDC is read again before timing repair, under a
# name of its own because SDC_FILE is unset by then.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW)post_cts.tcl
export SEQ_SDC                = $(SDC_FILE)

# Routing
export FASTROUTE_TCL      = $(SEQ_FLOW)fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
