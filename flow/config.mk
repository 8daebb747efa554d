CHRIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = chril_control
export DESIGN_NICKNAME = chril_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(CHRIL_FLOW)/../rtl/chril_control.sv
export SDC_FILE = $(CHRIL_FLOW)/chril_control.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The platform's half- and full-adder cells make ripple chains that ABC can't
# restructure, and the estimate path through them missed setup by 4.9 ns at
# the slow corner. Without them ABC maps the arithmetic for speed.
export ADDER_MAP_FILE :=

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair
# Repair after the tree runs in post_cts.tcl in place of the stock step, once
# the SDC has been read again with the clocks propagated.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CHRIL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(CHRIL_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(CHRIL_FLOW)/corners.tcl

export OR_SEED = 1
