# worst paths at each corner on the extracted route (POST_FINAL_REPORT_TCL)
set rpt $::env(REPORTS_DIR)/6_corners.rpt
close [open $rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "== $check $corner"
    close $f
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap net fanout} -digits 3 >> $rpt
  }
}
