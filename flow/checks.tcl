# ANTENNAS AND OPEN NETS OF THE ROUTED DESIGN
# Run by measure/flow.py with FLOW_RESULTS and FLOW_REPORT set.
read_db $::env(FLOW_RESULTS)/6_final.odb

set antennas [check_antennas]

# A signal net with two or more terminals and no wire is open.
set open 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terminals >= 2 && [$net getWire] eq "NULL" } {
    puts "open net [$net getName]"
    incr open
  }
}

set report [open $::env(FLOW_REPORT) w]
puts $report "antenna_violations $antennas"
puts $report "unrouted_nets $open"
close $report
