# d toggles as t does for dwa; rst and ratio_32 stay still
set_power_activity -input -activity 0.25
set_power_activity -input_ports [get_ports {rst ratio_32}] -activity 0
