# One Liberty corner's worst setup and hold slack on the sequencer's routed layout: the flow's final
# database and its extracted parasitics, the project's SDC with the tree built (propagated clocks and
# the 5 % derate), and only that corner's Liberty loaded (SLACK_LIBS). Writes SLACK_REPORT.
foreach lib $::env(SLACK_LIBS) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(SLACK_REPORT) w]
foreach {side name} {max setup min hold} {
  set slack [sta::worst_slack_cmd $side]
  # No path at all would leave the slack infinite: a constraint that times nothing is a failure.
  if {abs($slack) > 1e-3} { error "no $name path is timed" }
  puts $report [format "worst_%s_ns = %.4f" $name [sta::time_sta_ui $slack]]
}
close $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
