# The logic (pll_ctrl) through the stock flow on sky130hd at the slow and fast corners
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CORNER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both ends of the kit, so that repair sees the slow setup and the fast hold paths
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CORNER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The kit's adder map builds the feedback counter's incrementer as a ripple of half adders, which
# misses 5 ns at the slow corner; without it ABC builds a faster carry
export ADDER_MAP_FILE :=
