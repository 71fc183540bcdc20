read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(STA_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "decimator_sta $::env(STA_CORNER) setup_slack_ns $setup"
puts "decimator_sta $::env(STA_CORNER) hold_slack_ns $hold"
