export PLATFORM = ihp-sg13g2

# repair at both library corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(LOGIC_CONFIG)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_CONFIG)/fastroute.tcl

# the fanout limit of 8 in the Liberty files binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fill only, placed before detailed routing so that the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_CONFIG)/fill.tcl
