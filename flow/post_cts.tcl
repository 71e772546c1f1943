# Timing repair after the clock tree

# Reread the constraints against the built tree
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
