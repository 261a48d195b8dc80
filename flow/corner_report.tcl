# worst slack by capture clock at each kit corner, and the total negative slack
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    foreach path_end [find_timing_paths -corner $corner -path_delay $min_max \
                        -group_path_count 1 -endpoint_path_count 1] {
      set clock [$path_end target_clk]
      set group [expr {$clock eq "NULL" ? "unclocked" : [get_name $clock]}]
      puts $report [format "%s %s %s %.4f" $corner $check $group \
        [sta::time_sta_ui [$path_end slack]]]
    }
    puts $report [format "%s %s worst %.4f" $corner $check \
      [sta::worst_slack -corner $corner -$min_max]]
    puts $report [format "%s %s tns %.4f" $corner $check \
      [sta::total_negative_slack -corner $corner -$min_max]]
  }
}
close $report
