# sar_ctrl through the stock OpenROAD flow on sky130hd

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/rtl/sar_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of our own
export CONTROLLER_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 40
export ABC_AREA = 1

# Placement
# Plain buffers at the ports, where the flow would take delay cells
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/scripts/flow_padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/scripts/flow_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/scripts/flow_padding.tcl

# Corners
# The flow repairs slow and fast; typical gives the power report.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Timing repair once the tree is built, with the port budgets measured on it
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/scripts/flow_post_cts.tcl

export NUM_CORES = 1
