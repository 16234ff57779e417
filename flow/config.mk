# qs_logic on ASAP7 through the stock flow; paths count from this file's folder
export PLATFORM    = asap7
export DESIGN_NAME = qs_logic

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraints.sdc

# Adders are left to ABC. The kit's full-adder cells ripple their carry at about 60 ps a bit at
# the slow corner, and with them the modulator's path to k missed the 1.25 ns divider clock.
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold is repaired 20 ps past zero. The flow times both corners in one session, where some of
# the kit's fast arcs don't match the slow library's (STA-1111), and sign-off times one corner
# at a time.
export HOLD_SLACK_MARGIN = 20

# floorplan, with room for the dithered modulator
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.55
