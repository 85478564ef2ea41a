# burst_seq on the kit's cells, ORFS platform ihp-sg13g2 (doc/design.md, Burst sequencer)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = burst_seq
export DESIGN_NICKNAME = burst_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/burst_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_REPEATABLE_BUILD = 1

# 1.5 V Liberty: typical for synthesis, slow and fast for the rest
LIB_DIR = $(FLOW_HOME)/platforms/ihp-sg13g2/lib
export TYP_LIB_FILES  = $(LIB_DIR)/sg13g2_stdcell_typ_1p50V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p65V_m40C.lib
export PWR_NETS_VOLTAGES = VDD 1.5

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fanout limit 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair both corners, with a margin
export HOLD_SLACK_MARGIN = 0.1

# fill only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
