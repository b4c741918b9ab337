# timing repair on the built tree, with the constraints read again
set ::clock_tree_built 1
source $::env(CACSAM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
