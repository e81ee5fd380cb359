current_design sinc3

create_clock -name clk -period 781.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and wire delay, late slower and early faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# d is the modulator code from the comparator latches, settled at most about 60 ns after
# clk falls, as for dwa; the integrators take it at the next rising edge
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {d[*] rst ratio_32}]
set_input_delay -clock clk -clock_fall -max 100 [get_ports {d[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {d[*]}]

# rst is released early in phase 2, so recovery is checked against the next rising edge
set_input_delay -clock clk -clock_fall -max 20 [get_ports rst]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst]

# ratio_32 passes the latch only while rst is high and holds every register cleared, and it
# is steady when rst falls; rst is no clock here, so the paths out of the latch go untimed too
set_false_path -from [get_ports ratio_32]

# the reader of word and valid takes them at the next rising edge; half a period is left
# for its wiring and setup
set_load 0.02 [get_ports {word[*] valid}]
set_output_delay -clock clk -max 390 [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {word[*] valid}]
