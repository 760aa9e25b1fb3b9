# TIMING REPAIR AFTER THE TREE
# the SDC again with the tree built, so the strobes and the port budgets count from the tree
set ::clock_tree_built 1
source $::env(VCO_MASH_SDC)
repair_timing_helper
detailed_placement
