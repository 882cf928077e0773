FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = vfc_counter
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/vfc_counter.sv
export SDC_FILE = $(FLOW_DIR)/vfc_counter.sdc

# The stock flow unsets SDC_FILE before CTS, so post_cts.tcl reads the SDC by this name.
export COUNTER_SDC_FILE = $(FLOW_DIR)/vfc_counter.sdc

# OUTPUT
export WORK_HOME = $(PROJECT_DIR)/build/flow
export NUM_CORES = 2

# CORNERS
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# ABC takes its delay target in ps, and the stock flow would pass the SDC's period in ns.
export ABC_CLOCK_PERIOD_IN_PS = 62500

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.50

# TIMING REPAIR
# Port delays follow the clock tree, so timing is repaired once the tree is built and
# the SDC is read again (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Hold is repaired to 0.2 ns, which covers the 5% derate that run.sh times with.
export HOLD_SLACK_MARGIN = 0.2
