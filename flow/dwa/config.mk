export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/dwa.sv
export SDC_FILE = $(LOGIC_CONFIG)/dwa.sdc

include $(LOGIC_CONFIG)/common.mk

# floorplan
# the stock ring reaches 16.5 um outside the core, so these margins leave it 20 um or more
# inside the die; the core is 100.8 by 102.06 um, on the site grid
export DIE_AREA = 0 0 175 177
export CORE_AREA = 36.96 37.8 137.76 139.86
export PLACE_DENSITY = 0.30
