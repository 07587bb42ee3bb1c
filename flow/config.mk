# DESIGN
# FLOW_TOP, FLOW_SOURCES and FLOW_DIR are set by flow/run.sh from the project's Makefile. Keep Yosys's own
# Verilog frontend: it maps the latches with reset to dlrtn cells, where read_slang left plain latches
# behind a NAND of CLK and reset, whose data and enable change on the same edge.
export DESIGN_NAME     = $(FLOW_TOP)
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(FLOW_SOURCES)
export SDC_FILE        = $(FLOW_DIR)/constraints.sdc
export FLOW_SDC        = $(FLOW_DIR)/constraints.sdc

# CORNERS
# The nearest views to ss_cold (1.60 V against 1.62 V) and to ff_hot (1.95 V and 100 C against 1.98 V
# and 85 C).
SCL_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SCL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SCL_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# CLOCK TREE
# The tree switches in every cycle and drives about 130 sinks, so it is built of small buffers without balancing
# loads, which CTS would otherwise add beside clkbuf_16 buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -sink_clustering_size 20 -sink_clustering_max_diameter 60

# FLOORPLAN AND PLACEMENT
# Port buffering otherwise picks clkdlybuf4s15_1, a delay cell, and took the block from 44% to 73% of
# its core.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.6
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# RUN TIME
# Empty supply lists skip the final IR-drop analysis, which nothing here reads.
export NUM_CORES         = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
