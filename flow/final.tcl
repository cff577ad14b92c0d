proc in_ns {seconds} {
  return [format %.4f [expr {$seconds * 1e9}]]
}

# SLACK AT EACH CORNER
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $out "setup_slack_${corner}_ns = [in_ns [sta::worst_slack_scene $scene max]]"
  puts $out "hold_slack_${corner}_ns = [in_ns [sta::worst_slack_scene $scene min]]"
}
close $out

# MONITOR LOOP AT THE FAST CORNER
# The latch between clear and wide is not in the netlist, so the loop is reported as its two halves.
report_checks -path_delay min -scenes fast -from [get_cells {clear_rise*}] -rise_to [get_ports clear] \
  -format json > $::env(REPORTS_DIR)/6_clear.json
report_checks -path_delay min -scenes fast -from [get_ports wide] -to [get_pins {wide_sync.stage*/D}] \
  -format json > $::env(REPORTS_DIR)/6_wide.json
