# Worst slack at each timing corner, run by the flow at the end of its final report

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
puts $report "period [get_property [get_clocks clk] period]"
close $report

# report_worst_slack has no corner option, so every path group is listed for each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "== $check $corner"
    close $report
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $path
  }
}

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -group_path_count 3 \
    -format full_clock_expanded -fields {slew cap fanout} >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
