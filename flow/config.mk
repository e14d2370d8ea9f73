# Sequencer through the stock ORFS flow for ihp-sg13g2 (scripts/flow_bench.py)

SITAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sitar_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SITAR_ROOT)/rtl/sitar_seq.sv
export SDC_FILE = $(SITAR_ROOT)/flow/sitar_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs only one corner unless it is given both. The hold
# margin covers the bench's 5% derate, which the flow itself does not apply.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# floorplan
# The ring needs 16.5 um outside the core. The core's corners lie on the
# site and row grid (0.48 um by 3.78 um).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 22.68 79.68 79.38
export PLACE_DENSITY = 0.5

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(SITAR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SITAR_ROOT)/flow/fastroute.tcl
export OR_SEED = 1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Other benches run beside this one, so the flow keeps to one thread.
export NUM_CORES = 1
