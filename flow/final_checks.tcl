# SLACK AT EACH CORNER
set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $slack_report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $slack_report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $slack_report

# ANTENNAS ON THE FINAL DESIGN
check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log
