set results $::env(FLOW_RESULTS)

# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)

# ROUTED DESIGN
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# REPORTS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(FLOW_REPORTS)/electrical.rpt

# FIGURES
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.3f" $corner [worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [worst_slack -min -corner $corner]]
}
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
