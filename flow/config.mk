export PLATFORM        = asap7
export DESIGN_NAME     = notoru_ctrl
export DESIGN_NICKNAME = notoru_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(NOTORU_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NOTORU_ROOT)/flow/notoru_ctrl.sdc

# CORNERS
# Synthesis maps at the slow corner. Repair and the reports see both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# TIMING REPAIR
# Every timing repair runs once, after the clock tree, bounded by a count of
# iterations, so that a design far from closure still finishes. The stock
# repairs at floorplan and after global routing are skipped for the same reason.
export REMOVE_ABC_BUFFERS      = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export POST_CTS_TCL            = $(NOTORU_ROOT)/flow/post_cts.tcl
export NOTORU_SDC              = $(SDC_FILE)
