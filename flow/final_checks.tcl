set report [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

# SLACK BY CORNER
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_ns %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold_slack_ns %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted_nets $unrouted"

# ANTENNAS
puts $report "antenna_nets [check_antennas]"
close $report
