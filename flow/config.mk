# ------------------------------------------------------------------------------
# config.mk
# Stock OpenROAD flow settings for the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---------------------------------------------------------------- design
export PLATFORM                 = ihp-sg13g2
export DESIGN_NAME              = sequencer
export VERILOG_FILES            = $(abspath $(FLOW_DIR)../rtl/sequencer.sv)
export SDC_FILE                 = $(FLOW_DIR)constraint.sdc

# flow/run.sh sets CHANNELS to 4 for the four-channel variant.
CHANNELS                       ?= 1
export VERILOG_TOP_PARAMS       = CHANNELS $(CHANNELS)

# The flow's default front end (read_verilog -sv) stops at the return statement
# of the RTL's functions, so Yosys's built-in slang front end reads it.
export SYNTH_HDL_FRONTEND       = slang

# ---------------------------------------------------------------- corners
# The flow repairs timing at one corner unless it is given both.
export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns, not to zero, so that a later extraction or
# timer keeps the hold checks met.
export HOLD_SLACK_MARGIN        = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION         = 30
export PLACE_DENSITY            = 0.50

# ---------------------------------------------------------------- routing
# Tracks on the cells' grid, and a layer adjustment of 0.3 in place of the
# platform's script, halve the routing time (pin access above all).
export MAKE_TRACKS              = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so no leaf cluster
# may have more sinks, and the root needs buffers at a set distance. The
# channel's 57 sinks and the variant's 66 each make 16 leaf clusters, which
# the root buffer would drive alone at 100 um, past the fanout limit, so
# buffers are placed every 50 um.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 50

# ---------------------------------------------------------------- filler
# Decap cells are left out of the fillers on this platform.
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- run
export NUM_CORES                = 2
