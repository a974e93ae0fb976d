# Repair after the clock tree

# Read the constraints again with the tree built, so that clocks are propagated
set ::clock_tree_built 1
read_sdc $::env(LAPCTL_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
