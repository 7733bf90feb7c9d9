# ---------------------------------------------------------------------------
# final_corners.tcl: worst setup and hold paths at each corner
# ---------------------------------------------------------------------------

# The stock final report gives the worst slack over every corner at once.
# This report names each corner, on the same routed design and parasitics.
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -scenes $corner -path_delay $side -format full_clock_expanded \
      -digits 4 >> $report
  }
}
