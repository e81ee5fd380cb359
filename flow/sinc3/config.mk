export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(LOGIC_CONFIG)/sinc3.sdc

# the built-in reader keeps word signed in the netlist, and OpenSTA's Verilog reader
# rejects a signed port
export SYNTH_HDL_FRONTEND = slang

include $(LOGIC_CONFIG)/common.mk

# floorplan
# the stock ring reaches 16.5 um outside the core, so these margins leave it 20 um or more
# inside the die; the core is 172.8 by 170.1 um, on the site grid
export DIE_AREA = 0 0 247 245
export CORE_AREA = 36.96 37.8 209.76 207.9
export PLACE_DENSITY = 0.60
