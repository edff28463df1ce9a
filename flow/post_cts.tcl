# Houlux sequencer flow, after clock-tree synthesis: the SDC read again with the tree built (port budgets from the
# registers' mean clock arrival), then setup and hold repair and legal placement.
set ::clock_tree_built 1
source $::env(HOULUX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
