FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ankercharge_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ankercharge_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ABC takes the clock period in ps. The flow would otherwise read the SDC's 200 as 200 ps.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# TIMING REPAIR
# The port delays count from the mean clock arrival, which exists only once the tree is built,
# so timing is repaired after the SDC is read again in post_cts.tcl. Hold is repaired to 0.1 ns
# because the flow times both corners in one session and the bench times each alone.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ANKERCHARGE_SDC = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 2
