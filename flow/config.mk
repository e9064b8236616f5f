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

# SYNTHESIS
# ABC maps for the first period in the SDC (FREF, 4 ns) unless told the tightest.
export ABC_CLOCK_PERIOD_IN_PS = 3200

# TIMING REPAIR
# The repair after the clock tree runs from POST_CTS_TCL, once ckr_high exists.
# The stock repairs after global routing stay on, so that slew, capacitance and
# hold are repaired on routed parasitics.
export REMOVE_ABC_BUFFERS      = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(NOTORU_ROOT)/flow/post_cts.tcl
export NOTORU_SDC              = $(SDC_FILE)
