# Port budgets follow the built tree, so the constraints are read again before the repair that the flow
# skipped after clock tree synthesis.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
repair_timing_helper
detailed_placement
