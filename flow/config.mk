# The controller (rtl/ctrl.sv) through the kit's stock OpenROAD flow, platform sky130hd.
# Run from the project root with `make flow` (build folder build/flow, git-ignored).
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# About 20 flip-flops and their logic: a small core, loosely placed. Pins on the top and bottom
# edges (met2): on the sides, a met3 pin beside the power straps' vias took the router 27
# iterations to clear.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# Timing at the two corners of the modulator's range, repaired at both: slow (ss, 1.60 V,
# -40 C, for ss_1v62_m40) and fast (ff, 1.95 V, 100 C, for ff_1v98_105). Synthesis maps with
# the platform's typical library.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Hold repaired to 0.1 ns above zero slack; the 5 % derate is in the SDC.
export HOLD_SLACK_MARGIN = 0.1

# Per-corner slack and the derate in use, written after the final extraction.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
