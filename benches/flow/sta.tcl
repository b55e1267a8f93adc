# Final timing of the routed trim search at both corners
read_db $::env(FINAL_ODB)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# one extraction from the flow serves both corners
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

check_setup -verbose

report_units
foreach corner {slow fast} {
  puts "setup_slack $corner [sta::worst_slack -max -corner $corner]"
  puts "hold_slack $corner [sta::worst_slack -min -corner $corner]"
}
