# FULL CONSTRAINTS ONCE THE TREE IS BUILT
set ::clock_tree_built 1
read_sdc $::env(NOTORU_SDC)
set_propagated_clock [all_clocks]

# REPAIR AFTER THE CLOCK TREE
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
