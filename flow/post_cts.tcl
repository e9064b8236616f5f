# FULL CONSTRAINTS ONCE THE TREE IS BUILT
set ::clock_tree_built 1
read_sdc $::env(NOTORU_SDC)
set_propagated_clock [all_clocks]

# REPAIR AFTER THE CLOCK TREE
# Hold repair may lengthen paths that already miss setup, which is allowed so
# that the hold figure is not held back by the setup misses.
estimate_parasitics -placement
repair_timing -setup -setup_margin $::env(SETUP_SLACK_MARGIN) -repair_tns 5 -skip_last_gasp -max_iterations 300 -verbose
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -max_iterations 300 -verbose
detailed_placement
check_placement -verbose
