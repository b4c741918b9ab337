# ORFS design configuration for the Cacsam logic on the stock ASAP7 platform
export PLATFORM     = asap7
export DESIGN_NAME  = cacsam_logic
export DESIGN_NICKNAME = cacsam_logic

export VERILOG_FILES      = $(sort $(wildcard $(CACSAM_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CACSAM_ROOT)/flow/cacsam_logic.sdc
export CACSAM_SDC         = $(SDC_FILE)

# synthesis at the slow corner, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# placement for about 400 registers
# The router's pin access runs twice, in global and in detailed routing, and took about
# 110 CPU seconds each time with the cells abutting. One site of padding on either side cut
# each run to 30 s. Routability-driven placement found the congestion below its target and
# inflated nothing, so it is off.
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 0

# the tree goes in first, then the SDC is read again and timing is repaired on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CACSAM_ROOT)/flow/post_cts.tcl

export OR_SEED = 7
export SKIP_LAST_GASP = 1
