# After the clock tree: read the SDC again with the tree built and the clock propagated, then
# repair setup and hold at both corners and legalise
set ::clock_tree_built 1
source $::env(NP_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
