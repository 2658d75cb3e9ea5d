# KEPT CELLS AND THEIR NETS
# Yosys drops the RTL's dont_touch attribute, so the slot timer and the pulse and select gates are
# marked again here, before the floorplan's buffer removal and every later repair. The nets between
# them are kept too, because the resizer stops (RSZ-3006) when it tries to buffer a net whose loads
# cannot be moved, such as slot_enable with its ten gates.
set kept_cells {slot_clock_gate slot_latch delay_* reset_end hold_end select_end ring_delay
  ring_clock_buffer reset_pulse reset_output hold_pulse hold_output gate_group*}
set kept_nets {slot_clk tap* ring_tap slot_enable reset_end_n hold_end_n select_end_n
  reset_pulse_n hold_pulse_n select_open*}

# global_connect skips dont_touch cells, so their supply pins are connected first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The latch's reset gets its own buffer, so that the resizer can split reset_n among the
# registers without moving a kept pin (RSZ-3006 again).
insert_buffer -buffer_cell sg13g2_buf_1 -net reset_n -load_pins [get_pins slot_latch/RESET_B] \
  -buffer_name slot_latch_reset -net_name slot_latch_reset_n

set cells [get_cells $kept_cells]
set nets [get_nets $kept_nets]
if { [llength $cells] != 62 || [llength $nets] != 27 } {
  error "expected 62 kept cells and 27 kept nets, found [llength $cells] and [llength $nets]"
}
set_dont_touch $cells
set_dont_touch $nets
puts "dont_touch on [llength $cells] cells and [llength $nets] nets"
