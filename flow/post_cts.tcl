# Timing repair against the built tree, with the output budgets taken again
# from the clock arrival

set ::clock_tree_built 1
source $::env(PICXO_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
