export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DWA_RTL)
export SDC_FILE = $(DWA_CONFIG_DIR)/dwa.sdc

# repair at both library corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# the stock ring reaches 16.5 um outside the core, so these margins leave it 20 um or more
# inside the die; the core is 100.8 by 102.06 um, on the site grid
export DIE_AREA = 0 0 175 177
export CORE_AREA = 36.96 37.8 137.76 139.86
export PLACE_DENSITY = 0.30

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(DWA_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DWA_CONFIG_DIR)/fastroute.tcl

# the fanout limit of 8 in the Liberty files binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fill only, placed before detailed routing so that the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DWA_CONFIG_DIR)/fill.tcl
