# Final checks of the offset search

set flow_dir [file dirname [file normalize [info script]]]
set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read both corners, then the routed design
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# Count antenna violations
set antenna [check_antennas]
puts "antenna violations $antenna"

# Time the extracted design with the derates of the constraints
read_sdc $flow_dir/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set worst_setup 1e30
set worst_hold 1e30
foreach corner {slow fast} {
    set setup [worst_slack -max -corner $corner]
    set hold [worst_slack -min -corner $corner]

    # Stop when a corner has no timed path
    if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
        puts "corner $corner has no constrained path"
        exit 1
    }
    puts [format "corner %s setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    set worst_setup [expr { min($worst_setup, $setup) }]
    set worst_hold [expr { min($worst_hold, $hold) }]
}

# Show the worst paths
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

puts [format "worst setup slack %.3f" $worst_setup]
puts [format "worst hold slack %.3f" $worst_hold]
