# Wake sequencer flow

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/wake_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)
export OR_SEED = 1

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The stock grid finds no room for its TopMetal straps in a core under 60 um (PDN-0185).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The tree is built on gated_clk alone: clk itself keeps one wire to the clock gate and the stop
# release, so that no buffer switches with CLK after READY. No dummy loads: they switch for nothing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
	-distance_between_buffers 100 -clk_nets gated_clk -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
