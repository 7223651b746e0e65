# Timing repair after the tree, in place of the stock CTS step's own: the SDC is read again
# with clock_tree_built set, so that at_mean_arrival puts the port delays on the built tree.
set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
