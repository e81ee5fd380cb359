# dwa_bench counts 0.23 transitions per t bit and cycle with the model at -2 dBFS;
# rst stays low
set_power_activity -input -activity 0.25
set_power_activity -input_ports [get_ports rst] -activity 0
