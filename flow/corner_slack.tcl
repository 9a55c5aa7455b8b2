# Worst setup and hold path of each corner, on the routed design with the
# flow's own parasitics, for cocshaper.flow to read

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
puts $stream "Time unit: [sta::unit_scale_abbrev_suffix time]"
close $stream

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    -digits 4 -group_path_count 1 >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    -digits 4 -group_path_count 1 >> $report
}
