source $::env(SCRIPTS_DIR)/util.tcl

source $::env(ARNSTAGE_ROOT)/flow/routed_block.tcl
report_parasitic_annotation -report_unannotated

# WORST SLACK
set report [open $::env(TIMING_REPORT) w]
foreach corner $corners {
  puts $report "setup $corner [sta::worst_slack -corner $corner -max]"
  puts $report "hold $corner [sta::worst_slack -corner $corner -min]"
}

# CLOCK TO OUTPUT
# Latest arrival at a select output after the clk edge at its pin, each slow corner, derated
foreach corner {slow cold} {
  set latest 0.0
  foreach port [get_ports {up* dn*}] {
    set path_end [lindex [find_timing_paths -to $port -path_delay max -corner $corner] 0]
    set latest [expr {max($latest, [sta::time_sta_ui [$path_end data_arrival_time]])}]
  }
  puts $report "select_clock_to_output $corner $latest"
}
close $report

foreach corner $corners {
  report_checks -path_delay min_max -corner $corner -group_path_count 3 -format full_clock_expanded
}
