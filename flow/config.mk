FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pga_seq
export DESIGN_NICKNAME = pga_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../logic/pga_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# dvdd spans 1.08 V to 1.32 V
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2.0
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree from clk alone, so gclk drives its six flops directly, within the Liberty fanout limit
# of 8; the three buffers that a tree on gclk added leaked about 60 nA in power-down at ff and 125 C
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets clk

# decap cells are left out, because they break the rules when placed after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the pins meet neighbouring cells of the macro, and port buffers would add leakage in power-down
export DONT_BUFFER_PORTS = 1
