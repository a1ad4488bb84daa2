# Wake-up sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/wake_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow repairs against both corners at once. Slow is below the 1.71 V
# supply and hotter than 70 C, fast is above 1.89 V and colder than -20 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The port delays count from the mean clock arrival once the tree is built,
# so the SDC is read again after CTS and timing is repaired there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WAKE_SDC = $(SDC_FILE)

# abc reads no Tcl variables from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 25000
