# Budgets follow the tree, so the SDC is read again once the tree exists
# and timing is repaired here instead of inside the CTS step.
set ::clock_tree_built 1
source $::env(LIMQA_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
