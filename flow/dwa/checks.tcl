report_checks -path_delay max -from [get_ports {t[*]}] -to [get_ports {e[*]}] -digits 3

# t to e delay itself, without the input budget
set worst 0.0
foreach path [find_timing_paths -from [get_ports {t[*]}] -to [get_ports {e[*]}] -path_delay max -group_path_count 16 -endpoint_path_count 4] {
    set points [get_property $path points]
    set delay [expr { [get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival] }]
    if { $delay > $worst } { set worst $delay }
}
puts [format "figure tdwa_%s_ns %.4f" $corner $worst]
