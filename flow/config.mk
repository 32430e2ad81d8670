export PLATFORM = ihp-sg13g2
export DESIGN_NAME = missca_logic
export VERILOG_FILES = $(addprefix $(MISSCA_ROOT)/rtl/,gray_counter.sv capture.sv readout.sv sequencer.sv calibration.sv missca_logic.sv)
export SYNTH_HDL_FRONTEND = slang

# the flow erases SDC_FILE before the clock tree step, so the post-tree repair reads MISSCA_SDC
export SDC_FILE = $(MISSCA_ROOT)/flow/constraint.sdc
export MISSCA_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair both corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MISSCA_ROOT)/flow/post_cts.tcl

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(MISSCA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MISSCA_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES = 1
