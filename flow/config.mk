export PLATFORM    = asap7
export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/pll_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The ten-bit count on clk4 misses its period at the slow corner in RVT cells (135 ps short at
# 400 ps), so the logic is mapped to LVT.
export ASAP7_USE_VT = LVT

# synthesis on the slow Liberty, repair at both corners
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# The kit's half and full adders make the count a ripple chain, so synthesis builds the adders
# from gates.
export ADDER_MAP_FILE =

export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 10
