# ts_logic through the stock flow on sky130hd (flow/run_flow.py sets DESIGN_CONFIG and WORK_HOME)
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = ts_logic
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(PROJECT_ROOT)/flow/constraint.sdc

# Parallel-prefix adders from the flow's wrapped operators (Han-Carlson unless repair swaps one).
# Yosys's own adders and the platform's full-adder map ripple, at 0.8 ns a bit on the slow corner.
# Wrapped operators need the hierarchical database
export SYNTH_WRAPPED_OPERATORS = 1
export SWAP_ARITH_OPERATORS    = 1
export OPENROAD_HIERARCHICAL   = 1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# Repair at both corners, since the stock flow repairs only the one it is given
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Worst slack of each corner, written after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
