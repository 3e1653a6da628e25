# Slack of the routed control logic at each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Time with the parasitics extracted from the routed design
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/lna_ctrl_slack.rpt
# Name the outputs that every check must reach
set outputs {}
foreach port [all_outputs] {
  lappend outputs [get_full_name $port]
}
set channel [open $report w]
puts $channel "== outputs [lsort $outputs]"
close $channel

# List every endpoint's worst path, one corner at a time
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "== $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format end \
      -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $report
  }
}

set channel [open $report a]
puts $channel "== end"
close $channel
