# ============================================================================
# corner_slack.tcl    worst setup and hold slack of each corner
# ============================================================================

# Runs at the end of the flow's final report, on the extracted parasitics
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s setup %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $report [format "%-6s hold  %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $report
