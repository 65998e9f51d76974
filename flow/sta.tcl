# Timing of the routed block at one corner, with that corner alone loaded
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set out $::env(STA_OUT)

read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)

# PARASITICS
# The flow's RCX rules hold one nominal set. Slow takes them up and fast down by the same factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
set factor $::env(STA_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose > $out/$corner.check.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap input net fanout} \
  -format full_clock_expanded > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input net fanout} \
  -format full_clock_expanded > $out/$corner.hold.rpt
report_parasitic_annotation > $out/$corner.annotation.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

set summary [open $out/$corner.slack.rpt w]
puts $summary "corner $corner"
puts $summary "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $summary "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts $summary "electrical_violations $electrical"
close $summary
