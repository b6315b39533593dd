# lna_ctrl on sky130hd, stock OpenROAD flow

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lna_ctrl
export PLATFORM = sky130hd

# The flow skips its own synthesis and places the netlist of make ctrl, which
# is the one the transistor-level transients simulate.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/ctrl/lna_ctrl.v
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5
export POST_SYNTH_TCL = $(PROJECT_DIR)/flow/preserve.tcl

# Port buffers are left out, so that clk meets clock_gate directly and every
# output comes straight from its own driver.
export DONT_BUFFER_PORTS = 1

# Clock tree on gclk alone
# Rooted at clk, the tree builder would put a buffer ahead of clock_gate. Ten
# registers at 32 MHz need no more than the smallest clock buffers, and no
# dummy loads, which would only add leakage in power-down.
export CTS_ARGS = -clk_nets gclk -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2 \
	-sink_clustering_enable -dont_use_dummy_load -repair_clock_nets

export OR_SEED = 1
