# kloslope controller on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kloslope_ctrl
export DESIGN_NICKNAME = kloslope_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kloslope_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave the counters' adders to ABC
# The platform's adder map builds the frame counter as a ripple chain of
# half adders, which missed setup by 0.9 ns at ss, 1.60 V and 100 C.
export ADDER_MAP_FILE :=

# Set the timing corners
# No sky130_fd_sc_hd Liberty is at 1.71 V, 1.89 V or 125 C, so both corners
# sit just outside the supply range at -40 C: ss at 1.60 V, which is slower
# here than ss at 1.60 V and 100 C, and ff at 1.95 V, which is faster than
# ff at 1.95 V and 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Buffer the ports with plain buffers
# By default the placer picks clkdlybuf4s15_1, a delay cell, also on latch_clk.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Size the die
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80

# Use one core and a fixed router seed
export NUM_CORES = 1
export OR_SEED = 1
