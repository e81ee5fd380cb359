set run $::env(LOGIC_RUN)
set design $::env(LOGIC_DESIGN)
set config $::env(LOGIC_CONFIG)
set corner $::env(LOGIC_CORNER)
set libs [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib \
    typ sg13g2_stdcell_typ_1p20V_25C.lib]

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]
read_verilog $run/signoff/$design.v
link_design $design
read_spef $run/signoff/$design.spef

# drivers without parasitics; the clock tree's dummy loads drive no net and are left out
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set missing 0
foreach line [split $annotation \n] {
    set name [string trim $line]
    if { $name eq "" || [string match Found* $name] } { continue }
    set pin [get_pins -quiet $name]
    if { $pin eq "" || [$pin net] ne "NULL" } { incr missing }
}
puts "drivers without parasitics $missing"

read_sdc $config/$design.sdc
set_propagated_clock [all_clocks]

if { $corner eq "typ" } {
    source $config/power.tcl
    report_power -digits 6
    exit
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# figures of the design's own, printed as "figure NAME VALUE"
if { [file exists $config/checks.tcl] } {
    source $config/checks.tcl
}
