# Worst slack of the routed block at each of the flow's corners

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $report w]
puts $handle "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
close $handle

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "== $corner $check"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
