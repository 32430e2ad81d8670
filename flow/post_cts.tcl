# timing is repaired here, on the built tree, so that port delays count from propagated clocks
set ::clock_tree_built 1
read_sdc $::env(MISSCA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
