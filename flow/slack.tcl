# Worst slack at each corner
# The stock final report gives one worst setup slack over all corners and no worst hold slack, so each corner's
# pair is added to it here.
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
  puts $report "\n=========================================================================="
  puts $report "finish worst slack at corner $corner"
  puts $report "--------------------------------------------------------------------------"
  puts $report [format "worst slack max %.4f" [worst_slack -max -corner $corner]]
  puts $report [format "worst slack min %.4f" [worst_slack -min -corner $corner]]
}
close $report
