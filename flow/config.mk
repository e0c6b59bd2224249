# Test-mode sequencer through the kit's OpenROAD flow (flow/run.sh sets PUDEX_ROOT)

export DESIGN_NAME = tm_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PUDEX_ROOT)/rtl/tm_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PUDEX_ROOT)/flow/constraint.sdc
# ORFS unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name
export PUDEX_SDC = $(SDC_FILE)

# both corners, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# the cells' own grid, 0.48 um across and 0.42 um up, on Metal1 to Metal5
export MAKE_TRACKS = $(PUDEX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PUDEX_ROOT)/flow/fastroute.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree runs in post_cts.tcl, once the port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PUDEX_ROOT)/flow/post_cts.tcl

export POST_FINAL_REPORT_TCL = $(PUDEX_ROOT)/flow/corner_report.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
