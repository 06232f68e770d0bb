# Santrip sequencer repair after the clock tree

# Read the port budgets again against the built tree
set ::clock_tree_built 1
source $::env(SANTRIP_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
