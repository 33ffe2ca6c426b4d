# OKALO control logic on sky130hd

OKALO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
OKALO_ROOT := $(abspath $(OKALO_FLOW)/..)
OKALO_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = okalo_ctrl
export DESIGN_NICKNAME = okalo_ctrl
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(OKALO_ROOT)/rtl/okalo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(OKALO_FLOW)/okalo_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10500

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(OKALO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(OKALO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Reread the constraints once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OKALO_FLOW)/post_cts.tcl
export OKALO_SDC_FILE = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export NUM_CORES ?= 2
