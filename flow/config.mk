# Sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Leave the ports unbuffered. Every input already passes a hold buffer, which
# isolates the pin, and an input buffer behind it only switched more capacitance.
# Keep the RTL's own clock buffers.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/preserve.tcl

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# Build a clock tree only for the search's gated clock. The RTL's clock_buffer drives
# the 11 latches and the clock gates alone, so clk itself has a single sink. A tree of
# clkbuf_2 with a dummy load drew about 1.5 uA more at tt (design notes, Kit cells
# extracted raised the supply current).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE = 20
ifneq ($(findstring POWER_UP_SEARCH 0,$(VERILOG_TOP_PARAMS)),)
CLOCK_NETS = clk
else
CLOCK_NETS = clk search_clock
endif

# Build each tree for its own insertion delay. Balancing would delay the latches'
# clock to match the search's gated tree, which runs only during a search, and
# that cost 47 hold buffers on the host inputs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -buf_list $(CTS_BUF_LIST) -no_insertion_delay -dont_use_dummy_load -clk_nets "$(CLOCK_NETS)"

# Place no antenna diodes. The final netlist, which the timing and the transistor netlist
# read, leaves them out while the wire loads keep them, and the sequencer is routed only
# for its timing and wire loads, not drawn into the macro.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
