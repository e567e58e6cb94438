# midcol_seq routed timing at one Liberty corner

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths, then the figures that the flow script reads
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "cap_violations [sta::max_capacitance_violation_count]"
