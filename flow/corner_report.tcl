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

# VDDD power with the clock gate closed (PD high) and open (PD low), CLK running at every corner.
# Asleep every input but CLK holds still. Awake T keeps OpenSTA's default activity, and RST_N and
# TEST_EN hold still.
set power_path $::env(REPORTS_DIR)/6_power.rpt
set report [open $power_path w]
close $report
set_power_activity -input_ports {rst_n} -activity 0 -duty 1
set_power_activity -input_ports {test_en} -activity 0 -duty 0
foreach state {asleep awake} {
  if {$state eq "asleep"} {
    set_power_activity -input_ports {pd} -activity 0 -duty 1
    set_power_activity -input_ports [get_ports {thermometer[*]}] -activity 0 -duty 0.5
  } else {
    set_power_activity -input_ports {pd} -activity 0 -duty 0
    unset_power_activity -input_ports [get_ports {thermometer[*]}]
  }
  foreach corner $::env(CORNERS) {
    set report [open $power_path a]
    puts $report "== $state $corner"
    close $report
    report_power -scene $corner -digits 6 >> $power_path
  }
}
