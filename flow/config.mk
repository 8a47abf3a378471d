# sitcrl sequencer flow configuration

# Find the project from this file
# The stock flow's Makefile includes this file from its own folder, so every path is absolute.
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Name design and platform
export DESIGN_NAME = sitcrl_seq
export DESIGN_NICKNAME = sitcrl_seq
export PLATFORM = ihp-sg13g2

# Read RTL through slang
export VERILOG_FILES = $(SEQ_ROOT)/rtl/sitcrl_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/sitcrl_seq.sdc

# Time slow and fast kit corners together
# Synthesis maps at typical.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Keep the hand-placed kit cells
# The flow removes and resizes buffers it did not insert, and would buffer the ports;
# the RTL's output stages and the READY_N gate are part of the power sequence.
export PRE_FLOORPLAN_TCL = $(SEQ_FLOW_DIR)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# Size the block for its place beside the header
# Five rows of 54 sites with about 1 um of margin, the core's corner on the 0.48 um by 0.42 um
# track grid: 27.84 um by 20.58 um, 573 um2.
export DIE_AREA = 0 0 27.84 20.58
export CORE_AREA = 0.96 0.84 26.88 19.74
export POST_FLOORPLAN_TCL = $(SEQ_FLOW_DIR)/rows.tcl
export PLACE_DENSITY = 0.85

# Place the pins toward what they drive
export PRE_IO_PLACEMENT_TCL = $(SEQ_FLOW_DIR)/io_pins.tcl

# Power the block from Metal4 straps, route signals on Metal2 and Metal3
export PDN_TCL = $(SEQ_FLOW_DIR)/pdn.tcl
export MAX_ROUTING_LAYER = Metal3

# Put tracks on the cells' grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Keep the clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold with a margin at both corners
export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
