# Timing repair after the clock tree

# Read the constraints again with the tree in place, so that the port delays
# follow the clock arrival at the registers instead of the ideal edge.
set ::clock_tree_built 1
source $::env(OKALO_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
