export DESIGN_NAME = bitco_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BITCO_ROOT)/rtl/bitco_ctrl.sv $(BITCO_ROOT)/rtl/bitco_clock_gate.sv
export SDC_FILE = $(BITCO_ROOT)/flow/constraint.sdc
# The flow unsets SDC_FILE after synthesis; the hooks read the constraints under this name
export BITCO_SDC = $(BITCO_ROOT)/flow/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(BITCO_ROOT)/flow/clock_gate.tcl

# CORNERS
# The kit's views nearest the 1.62 to 1.98 V supply. At 1.60 V its cells are slower cold than hot, so
# both corners are at -40 C: slow for setup, fast for hold.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# TIMING REPAIR
# The tree is repaired after its port budgets are set again from its real latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BITCO_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
# The requests, rst_n and pgood gate the clock ahead of the budgets' reference register, which stalls the metric reports
export SKIP_REPORT_METRICS = 1

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(BITCO_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BITCO_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(BITCO_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BITCO_ROOT)/flow/padding.tcl
