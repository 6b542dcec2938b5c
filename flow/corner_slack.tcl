# Worst slack at each corner
# Runs after the final report, in its session (POST_FINAL_REPORT_TCL), with the
# routed design's extracted parasitics and the SDC's derate; measure.flow reads it.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $path w]
puts $out "# worst slack (ns) of all path groups, at each corner"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    puts $out "$corner $check [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]"
  }
}
close $out
