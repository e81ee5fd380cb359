set run $::env(LOGIC_RUN)
set design $::env(LOGIC_DESIGN)
set results $run/results/ihp-sg13g2/$design/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/5_route.odb

# netlist without fill
set fill {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if { [string match sg13g2_fill_* [$master getName]] } {
            lappend fill [$master getName]
        }
    }
}
write_verilog -remove_cells $fill $run/signoff/$design.v

# cell area without fill
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [lsearch -exact $fill [$master getName]] < 0 } {
        set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
    }
}
puts [format "cell_area_um2 %.2f" $area]

# parasitics from the kit's extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $run/signoff/$design.spef
