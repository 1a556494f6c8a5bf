foreach lib $::env(SLACK_LIBS) { read_liberty $lib }  ;# only the one Liberty corner being timed
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1  ;# the SDC's clocks are propagated
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef  ;# the flow's own extraction

set report [open $::env(SLACK_REPORT) w]  ;# worst_setup_ns and worst_hold_ns, read by flow/run.sh
foreach {side name} {max setup min hold} {
  set slack [sta::worst_slack_cmd $side]
  # No path at all would leave the slack infinite: a constraint that times nothing is a failure.
  if {abs($slack) > 1e-3} { error "no $name path is timed" }
  puts $report [format "worst_%s_ns = %.4f" $name [sta::time_sta_ui $slack]]
}
close $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
