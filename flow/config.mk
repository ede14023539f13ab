# slice_logic through the stock OpenROAD flow on ASAP7
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM     = asap7
export DESIGN_NAME  = slice_logic
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE     = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis on the slow Liberty, repair and reports at both corners
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 1250
# LVT cells: the capture registers' half ck_rd2 period into ck_rd4 through the rotation
# missed by about 100 ps at ss on RVT, and by 1 to 3 ps with RVT and LVT mixed
export ASAP7_USE_VT = LVT

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60
export HOLD_SLACK_MARGIN = 20
export OR_SEED          = 1
