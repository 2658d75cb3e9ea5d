FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1

# The tree builder follows clk through the pulse gates and crashes (separateMacroRegSinks) at
# hold_output, an inverter that drives only a port. Naming the two clock nets keeps it off the
# gates and the delay chain, whose delay is the design's own.
export CTS_ARGS = -clk_nets {clk ring_clk} -sink_clustering_enable -repair_clock_nets \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

# TIMING REPAIR
# Hold is repaired once, after the tree (flow/cts_post.tcl). The repair after global routing is
# skipped because its setup pass stops on the kept select paths like the one after the tree.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_INCREMENTAL_REPAIR = 1

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill cells only. Decaps stay out so that the routed netlist holds no extra devices on the supplies.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# HOOKS
export POST_SYNTH_TCL = $(FLOW_SOURCE)/dont_touch.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)/cts_pre.tcl
export POST_CTS_TCL = $(FLOW_SOURCE)/cts_post.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/write_cells.tcl
