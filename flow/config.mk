# MAHLO trim search register flow

MAHLO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = mahlo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(MAHLO_FLOW_DIR)/../rtl/mahlo_ctrl.sv
export SDC_FILE = $(MAHLO_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Size the core
# At 50% the core still spans the power grid's met4 straps, which a core of a few dozen cells at
# 30% did not (PDN-0185), and it needs fewer fill cells, each a line that every analog run reads.
export CORE_UTILIZATION = 50

# Leave the ports unbuffered
# The outputs drive the divider's switch gates and two short wires, which the register's cells meet
# without port buffers.
export DONT_BUFFER_PORTS = 1

# Repair at the slow and fast Liberty corners
# The kit has no slow view above 100 C, and its 1.60 V lies below the lowest VIN.
# The fast view at 1.95 V and -40 C is the kit's nearest to 1.98 V and -20 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Build a small clock tree without dummy loads
# Eighteen flip-flops at 1 MHz need no clkbuf_16, and a dummy load is a cell with a floating output
# that every analog run would simulate. CTS_ARGS replaces the flow's own arguments, so they are repeated.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2

# Map for area
# Every analog run simulates the register's transistors, so small and simple cells keep those runs short.
export ABC_AREA = 1

# Share the machine
export NUM_CORES ?= 2
