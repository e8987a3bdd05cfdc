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
# A strip beside the drawn core: 36 um by 60 um, with its own supply straps (pdn.tcl) and every signal
# pin on the edge that faces the core.
export DIE_AREA = 0 0 36 60
export CORE_AREA = 2.88 3.78 33.12 56.7
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = DVDD 1.2
export GND_NETS_VOLTAGES = DVSS 0.0
export PLACE_PINS_ARGS = -exclude top:* -exclude bottom:* -exclude right:*

# In power-down every cell on CLK toggles and draws crowbar current at CLK's slow edges, and every cell
# leaks. So CLK reaches one OR gate (clock_gate.sv) and nothing else, no port gets a buffer, the gated
# clocks get no tree (clock_tree.tcl), and only the smallest size of each cell is used.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -clk_nets {gate.gated_clk stage_clk} -dont_use_dummy_load -buf_list $(CTS_BUF_LIST) -root_buf $(CTS_BUF_LIST)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/clock_tree.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 42

# Fill without decap cells, whose gate leakage would count in power-down. It is placed ahead of
# detailed routing (fill.tcl), so that the router sees its rails.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES = 2
