# Honlo worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]
close $channel

# Write setup and hold for each corner
foreach corner $::env(CORNERS) {
  foreach {check types} {setup {-max_delay -recovery} hold {-min_delay -removal}} {
    set channel [open $report_file a]
    puts $channel "corner $corner check $check"
    close $channel
    report_check_types -scenes $corner {*}$types -format slack_only -digits 4 >> $report_file
  }
}
