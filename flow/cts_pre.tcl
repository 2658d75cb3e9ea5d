# SLOT TIMER OFF THE TREE
# The clock gate, the slot latch and the pulse and select gates stay on the clk port's own net,
# because the slot edges count from the rising clk at the pin and a tree would delay every one of them.
# Only the registers need the tree.
#
# Their clk pins wait on a net of their own while the tree is built, and flow/cts_post.tcl puts them
# back on the port's net. ODB refuses (ODB-0370) to move a pin of a dont_touch cell, so dont_touch is
# lifted for the move alone.
set block [ord::get_db_block]
set ::slot_timer_net [odb::dbNet_create $block clk_slot_timer]
set ::slot_timer_pins {}
foreach iterm [[$block findNet clk] getITerms] {
  set instance [$iterm getInst]
  if { [$instance isDoNotTouch] } {
    lappend ::slot_timer_pins $iterm
  }
}
if { [llength $::slot_timer_pins] != 12 } {
  error "expected 12 slot timer cells on clk, found [llength $::slot_timer_pins]"
}

proc move_kept_pins { iterms net } {
  foreach iterm $iterms {
    set instance [$iterm getInst]
    $instance setDoNotTouch 0
    $iterm disconnect
    $iterm connect $net
    $instance setDoNotTouch 1
  }
}

move_kept_pins $::slot_timer_pins $::slot_timer_net
puts "[llength $::slot_timer_pins] slot timer cells moved off clk for the tree"
