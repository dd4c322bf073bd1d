PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# DESIGN
export DESIGN_NAME = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/adc_ctrl.sdc
export ADC_CTRL_SDC = $(SDC_FILE)

# Yosys' built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are listed. Liberty comes from the platform.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# CLOCK TREE
# The kit's Liberty limits every fanout to 8, the tree's leaves included. CTS picks sg13g2_buf_8 and
# sg13g2_buf_16 by itself, which 16 MHz does not need, so the trees are built of sg13g2_buf_1.
# CTS builds one tree below every clock gate, and by default it then delays the main gate's own
# flip-flops to the latency of those below the other gates, with a chain of buffers that toggles on
# every edge. -no_insertion_delay leaves that out, because hold repair covers the skew, and
# -dont_use_dummy_load keeps CTS from hanging inverters on the trees to balance their loads.
# CTS_ARGS replaces the flow's own arguments, so it repeats them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST) -no_insertion_delay -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# ROUTING AND FILL
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_report.tcl
