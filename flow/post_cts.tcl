# After the tree: clocks propagated, the SDC read again, then timing repair at both corners.
set ::clock_tree_built 1
source $::env(MAPPER_SDC)
repair_timing_helper
detailed_placement
