# The stock reports give the worst slack over both corners only, so each corner's is written here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
