# After clock tree synthesis (the flow's POST_CTS_TCL): the tree is built, so the SDC is read
# again with the clocks propagated (the port budgets then count from the tree's latency), the
# timing repaired at both corners and the placement legalised. SDC_FILE is not set at this step
# of the flow, so config.mk passes the SDC's path as DELTATILE_SDC.
set ::clock_tree_built 1
read_sdc $::env(DELTATILE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
