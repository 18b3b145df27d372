# cabhold_ctrl on the stock flow

CABHOLD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = cabhold_ctrl
export DESIGN_NICKNAME = cabhold_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CABHOLD_ROOT)/rtl/cabhold_ctrl.sv
export SDC_FILE = $(CABHOLD_ROOT)/flow/cabhold_ctrl.sdc

# Liberty from the kit
# The platform keeps its own, older revision of the cell Liberty, so the flow is pointed at the
# kit's files, which ctrl_flow times with.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Repair both corners at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CABHOLD_ROOT)/flow/post_cts.tcl
export CABHOLD_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty limits every cell, clock buffers too, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
export MAKE_TRACKS = $(CABHOLD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CABHOLD_ROOT)/flow/fastroute.tcl

# Fill with fillers alone
# The kit's decap cells break rule M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
