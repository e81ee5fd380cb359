set run $::env(DWA_RUN)
set corner $::env(DWA_CORNER)
set libs [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib \
    typ sg13g2_stdcell_typ_1p20V_25C.lib]

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]
read_verilog $run/signoff/dwa.v
link_design dwa
read_spef $run/signoff/dwa.spef
report_parasitic_annotation
read_sdc $run/config/dwa.sdc
set_propagated_clock [all_clocks]

if { $corner eq "typ" } {
    # dwa_bench counts 0.23 transitions per t bit and cycle with the model at -2 dBFS;
    # rst stays low
    set_power_activity -input -activity 0.25
    set_power_activity -input_ports [get_ports rst] -activity 0
    report_power -digits 6
    exit
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -from [get_ports {t[*]}] -to [get_ports {e[*]}] -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# t to e delay itself, without the input budget
set worst 0.0
foreach path [find_timing_paths -from [get_ports {t[*]}] -to [get_ports {e[*]}] -path_delay max -group_path_count 16 -endpoint_path_count 4] {
    set points [get_property $path points]
    set delay [expr { [get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival] }]
    if { $delay > $worst } { set worst $delay }
}
puts [format "tdwa_ns %.4f" $worst]
