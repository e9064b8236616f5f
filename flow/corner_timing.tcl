# ONE CORNER LOADED
set results $::env(NOTORU_RESULTS)
set ::clock_tree_built 1
foreach lib [split [string trim [read [open $::env(NOTORU_LIBS)]]]] {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(NOTORU_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC, because a load set after it is timed wrongly.
read_spef $results/6_final.spef

# REPORTS
puts "corner $::env(NOTORU_CORNER)"
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -violators
report_design_area
