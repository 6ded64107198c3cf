# REPAIR AGAINST THE BUILT TREE
# The SDC is read again once the tree is built, which adds clk100. SDC_FILE is unset at this
# step, so the path comes in RX_LOGIC_SDC.
set ::clock_tree_built 1
read_sdc $::env(RX_LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
