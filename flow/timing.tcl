# ============================================================================
# timing.tcl                routed logic timed at one corner
# ============================================================================
# Environment: FLOW_RESULTS (the flow's results folder), FLOW_LIBS (one
# corner's Liberty files), FLOW_RING_CORNER (slow or fast) and FLOW_REPORT.

foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc [file dirname [info script]]/constraint.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 2 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 2 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Slack is printed in ps, the kit's unit.

puts "corner = $::env(FLOW_RING_CORNER)"
puts "setup_ps = [format %.2f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_ps = [format %.2f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
