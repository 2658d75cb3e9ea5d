# SLOT TIMER BACK ON THE PORT
set block [ord::get_db_block]
set port_net [[$block findBTerm clk] getNet]
move_kept_pins $::slot_timer_pins $port_net
odb::dbNet_destroy $::slot_timer_net
puts "[llength $::slot_timer_pins] slot timer cells back on [$port_net getName]"
estimate_parasitics -placement

# HOLD REPAIR
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), so that it runs here
# once the slot timer is back on clk. Only hold is repaired. The setup misses lie on kept cells
# alone (the select edge through the delay chain), and setup repair stops on them with an
# assertion in OpenSTA (RequiredVisitor, from journalRestore).
repair_timing_helper -hold
detailed_placement
check_placement -verbose
