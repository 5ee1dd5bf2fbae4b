# Worst setup and hold slack of the routed generator at each Liberty corner, on the extracted
# parasitics that the final report has read; flow/report.py reads this file
set slack_file [open $::env(REPORTS_DIR)/np_corner_slack.rpt w]
puts $slack_file "# worst slack at each corner; recovery and removal checks: $::sta_recovery_removal_checks_enabled"
puts $slack_file "unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    puts $slack_file "corner $corner $check [format %.4f $slack]"
  }
}
close $slack_file
