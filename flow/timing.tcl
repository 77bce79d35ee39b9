read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(DESIGN)
read_sdc $env(SDC)
read_spef $env(SPEF)

# the decoder's clock is virtual, so only a real clock is propagated
if {$env(CLOCK) ne ""} {
  set_propagated_clock [get_clocks $env(CLOCK)]
}
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_group asynchronous -path_delay min_max
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose

puts "figure setup_slack [worst_slack -max]"
puts "figure hold_slack [worst_slack -min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
