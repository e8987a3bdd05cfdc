# Wake-up sequencer on sg13g2_stdcell, for OpenROAD-flow-scripts' ihp-sg13g2 platform
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_seq.sv $(FLOW_DIR)/clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The stock grid's TopMetal stripes need a core of about 80 um a side, far more than the cells.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.3
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# In power-down every cell on CLK toggles and draws about as much as a flip-flop, and every other
# cell leaks. So CLK reaches the synchroniser and the clock gate through one buffer and no tree, the
# outputs and PD get no port buffers, and only the gated clock gets a tree, of the smallest buffer,
# with no delay buffers or dummy loads.
export DONT_BUFFER_PORTS = 1
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/clock_input.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -clk_nets gate.gated_clk -sink_clustering_enable -repair_clock_nets \
    -no_insertion_delay -dont_use_dummy_load -buf_list $(CTS_BUF_LIST) -root_buf $(CTS_BUF_LIST) \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 42

# Fill without decap cells, whose gate leakage would count in power-down. It is placed ahead of
# detailed routing (fill.tcl), so that the router sees its rails.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES = 2
