export PLATFORM = ihp-sg13g2
export DESIGN_NAME = dp_controller
export DESIGN_NICKNAME = dp_controller

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/dp_controller.sv
export SDC_FILE = $(FLOW_DIR)dp_controller.sdc
export SYNTH_HDL_FRONTEND = slang

# yosys-abc writes its scratch files under TMPDIR.
export TMPDIR = /tmp

# CORNERS
# The flow repairs the slow and the fast corner together. Hold is repaired 0.1 ns past zero, so
# that the fast corner stays met under the 5% derate of the final timing.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs 20 um around the core, and 160 um square puts the core near 55% utilisation.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.6

# Every output leaves its flop straight for the port, whose load a flop drives with ease, so the
# flow adds no port buffers, which would switch with the outputs and eat into their window.
export DONT_BUFFER_PORTS = 1

export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the clock tree too. The 96 ns period asks for no strong
# drive, so the tree is built of the two smallest buffers, which keep the outputs inside their
# window after the rising edge. The tree is built on SCLK alone, up to the clock gates and the
# ungated flops, and each gate drives its few flops itself, since buffered trees behind the gates
# drew more than the gated flops and took the outputs past their window. CTS would also balance
# the gated flops against the ungated ones with delay buffers and dummy loads that clock every
# edge, so both are left out and hold is repaired on the data paths.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) -buf_list {$(CTS_BUF_LIST)} \
                  -no_insertion_delay -dont_use_dummy_load -clk_nets SCLK

# ROUTE AND FINISH
# Decap cells break rule M1.b of the kit's DRC deck, so the gaps get fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 42
export NUM_CORES ?= $(shell nproc)
