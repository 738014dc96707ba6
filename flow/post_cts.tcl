# Port budgets count from the built tree, so the SDC is read again before timing repair.
# The flow has unset SDC_FILE by now and passes the path as CAL_SAR_SDC.
set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)

# Port loads set after the last estimate are timed wrongly until parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
