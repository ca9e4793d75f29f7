export DESIGN_NAME = nutrec_lockdet
export DESIGN_NICKNAME = nutrec_lockdet
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NUTREC_ROOT)/rtl/nutrec_lockdet.sv
export SDC_FILE = $(NUTREC_ROOT)/flow/constraint.sdc

# both ends of the kit's range, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power grid needs a core about 55 um wide
export CORE_UTILIZATION = 12
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(NUTREC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NUTREC_ROOT)/flow/fastroute.tcl

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
