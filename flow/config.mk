# wakeseq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), run by flow/seq_flow.sh:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder>
export DESIGN_NAME     = wakeseq
export DESIGN_NICKNAME = wakeseq
export PLATFORM        = ihp-sg13g2

# Paths from this file's folder: the project's flow/ (DESIGN_CONFIG is given as an absolute path).
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/wakeseq.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc

# Both Liberty corners of DVDD (1.08-1.32 V), from the kit: the flow repairs and reports each, not just one.
# Synthesis maps at the typical corner.
SEQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(SEQ_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# A few dozen cells (some 600 um2 after synthesis). The core is set by hand rather than by utilisation: the
# platform's TopMetal straps (75.6 um pitch, 13.6 um offset) need some 54 um of width, and the power ring about
# 17 um around the core. Its corners sit on the site grid (0.48 x 3.78 um).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.76 18.9 82.56 83.16
export PLACE_DENSITY    = 0.60

# Hold repair aims 0.1 ns above zero at both corners, so that routing and extraction leave the slack positive.
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a leaf, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (flow/tracks.tcl). Global routing keeps 30 % of each layer's capacity in
# reserve: the flow's own layer adjustment, with the platform's FASTROUTE_TCL (5 %) left out; Metal2 to Metal5.
export MAKE_TRACKS              = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fillers without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
