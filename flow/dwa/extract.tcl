set run $::env(DWA_RUN)
set results $run/results/ihp-sg13g2/dwa/base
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
write_verilog -remove_cells $fill $run/signoff/dwa.v

# parasitics from the kit's extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $run/signoff/dwa.spef
