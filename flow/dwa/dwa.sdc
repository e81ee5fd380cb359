current_design dwa

create_clock -name clk -period 781.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and wire delay, late slower and early faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# t comes from the comparator latches, which settle before p2d rises, at most about 60 ns
# after clk falls, so 100 ns bounds them; the pointer takes t at the next rising edge
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {t[*] rst}]
set_input_delay -clock clk -clock_fall -max 100 [get_ports {t[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {t[*]}]

# rst is released early in phase 2, so recovery is checked against the next rising edge
set_input_delay -clock clk -clock_fall -max 20 [get_ports rst]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst]

# e drives the gates of one dac element, an inverter and two selector switches with 8 um
# of gate width in all, and 20 fF covers them with the wire. The pointer moves e at the rising edge and must have
# settled it before clk falls, well ahead of p2d
set_load 0.02 [get_ports {e[*]}]
set_output_delay -clock clk -clock_fall -max 0 [get_ports {e[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {e[*]}]

# t to e is combinational and must settle between the end of the strobe and p2d rising,
# which the clock generator holds at 5 ns or more at every corner. OpenSTA counts the
# input delay in the arrival of a path under set_max_delay, so the 100 ns input budget
# is added to the 5 ns
set_max_delay 105 -from [get_ports {t[*]}] -to [get_ports {e[*]}]
