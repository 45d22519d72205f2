FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = wimshunt_clkdiv
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)../rtl/wimshunt_clkdiv.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)wimshunt_clkdiv.sdc

# CORNERS
# The flow repairs at both extremes of DVDD with the kit's own Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power ring needs a core of 100 um and 20 um around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Timing repair runs after the
# SDC is read again on the built tree, so that port budgets follow it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export WIMSHUNT_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
