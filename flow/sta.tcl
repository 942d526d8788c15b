# Final layout at one corner: the flow's parasitics, our SDC with its derate, propagated clocks
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# A port load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# figures for run.sh
puts "figure setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "figure slew [sta::max_slew_violation_count]"
puts "figure capacitance [sta::max_capacitance_violation_count]"
puts "figure fanout [sta::max_fanout_violation_count]"
puts "figure antenna [check_antennas]"
