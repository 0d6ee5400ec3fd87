source $::env(SCRIPTS_DIR)/util.tcl

# ROUTED BLOCK
# Both Liberty corners, the flow's own extraction and the committed SDC, which holds the derates
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(ARNSTAGE_ROOT)/flow/encoder.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated

# WORST SLACK
set report [open $::env(TIMING_REPORT) w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [sta::worst_slack -corner $corner -max]"
  puts $report "hold $corner [sta::worst_slack -corner $corner -min]"
}

# CLOCK TO OUTPUT
# Latest arrival at a select output after the clk edge at its pin, slow corner, derated
set latest 0.0
foreach port [get_ports {up* dn*}] {
  set path_end [lindex [find_timing_paths -to $port -path_delay max -corner slow] 0]
  set latest [expr {max($latest, [sta::time_sta_ui [$path_end data_arrival_time]])}]
}
puts $report "select_clock_to_output slow $latest"
close $report

report_checks -path_delay min_max -corner slow -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min_max -corner fast -group_path_count 3 -format full_clock_expanded
