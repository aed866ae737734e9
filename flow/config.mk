# Honlo calibration logic on sky130hd

export DESIGN_NAME = honlo_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(HONLO_ROOT)/rtl/honlo_cal_pkg.sv $(HONLO_ROOT)/rtl/honlo_cal.sv
export SDC_FILE      = $(HONLO_ROOT)/flow/constraints.sdc

# Read the package through slang, because Yosys's own reader has no SystemVerilog packages
export SYNTH_HDL_FRONTEND = slang

# Leave the increment to ABC, because the platform's half-adder map builds a ripple chain too slow for the div counter
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Corners
# Take the slow corner cold, because the ss cells at 1.60 V are slower at -40 C than at 100 C.
# The libraries at 1.60 and 1.95 V bracket the supply of 1.7 to 1.9 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

# Report each corner's slack after the final extraction
export POST_FINAL_REPORT_TCL = $(HONLO_ROOT)/flow/corner_slack.tcl
