# Worst slacks of the routed logic at one corner, with only that corner's Liberty loaded
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "corner timing done"
