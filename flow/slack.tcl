# Only this corner's Liberty is read, because several corners in one session mix a clock's
# latencies, and sign-off also times each corner alone.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# CONSTRAINTS AFTER THE TREE
set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)
set_propagated_clock [all_clocks]

# REPORTS
puts "corner $::env(CORNER)"
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
