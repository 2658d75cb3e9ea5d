# ONE CORNER OF THE ROUTED DESIGN
# Run by measure/flow.py with FLOW_RESULTS, FLOW_LIBERTY, FLOW_CORNER and FLOW_REPORT set.
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end

# SLOT EDGES
foreach port {bus_reset core_hold select[*]} {
  report_checks -path_delay max -rise_to [get_ports $port] -format full_clock_expanded -digits 3
}
report_checks -path_delay max -fall_to [get_ports select[*]] -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Early and late arrivals along the delay chain. The pulse ends are cut in the SDC and show only here.
set edges {slot_clock_gate/CLK slot_clock_gate/GCLK}
for {set tap 0} {$tap <= 10} {incr tap} {
  lappend edges delay_$tap/X
}
foreach pin $edges {
  puts "arrival $pin"
  report_arrival -digits 3 [get_pins $pin]
}
foreach port {bus_reset core_hold select[0]} {
  puts "arrival $port"
  report_arrival -digits 3 [get_ports $port]
}

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts $report "hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
close $report
