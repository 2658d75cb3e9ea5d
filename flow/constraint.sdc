current_design sequencer

# CLOCKS
create_clock -name clk -period 28.1 [get_ports clk]

# The clock gate passes the slot edges to the delay chain.
create_generated_clock -name slot_clk -source [get_ports clk] -divide_by 1 \
  [get_pins slot_clock_gate/GCLK]

# The ring registers are clocked two cells down the chain plus a buffer. The latency through the
# chain is the design's own delay and is kept, not balanced against clk.
create_generated_clock -name ring_clk -source [get_pins slot_clock_gate/GCLK] -master_clock slot_clk \
  -divide_by 1 [get_pins ring_clock_buffer/X]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set period 28.1
set inputs [get_ports {reset_n start mode enable}]
set registered [get_ports {busy ready track bias_slow bias_enable}]
set pulses [get_ports {bus_reset core_hold}]
set selects [get_ports {select[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.005 [all_outputs]

set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $registered
set_output_delay -clock clk -min 0 $registered

# mode and enable are asynchronous and enter through two-flop synchronisers.
set_false_path -from [get_ports {mode enable}]

# SLOT EDGE
# bus_reset, core_hold and the selects are gates of clk itself, which the flow keeps on the clk port's
# own net, off the clock tree (flow/cts_pre.tcl). Their budgets count from the rising clk at the port
# and are the slow corner's switch budgets less the 2.0 ns of the level shifter (select on is budgeted
# at the sequencer's output). The fast corner's budgets scale with the same 2.3 times spread of the
# cells, so the slow corner binds.
set_output_delay -clock clk -max 0 [concat $pulses $selects]
set_output_delay -clock clk -min 0 [concat $pulses $selects]
set_max_delay 0.6 -rise_from [get_clocks clk] -rise_to $pulses
set_max_delay 1.0 -rise_from [get_clocks clk] -fall_to $selects
set_max_delay 4.6 -rise_from [get_clocks slot_clk] -rise_to $selects
set_max_delay 4.6 -from [get_clocks ring_clk] -to $selects

# The falling clk, which also opens the slot enable latch, and the falling taps move these gates only
# while clk holds them off, so these launches reach no slot edge.
set_false_path -fall_from [get_clocks {clk slot_clk}] -to [concat $pulses $selects]

# The pulse ends and the level register's change inside the reset pulse are races between two taps
# of one chain. A single-path budget cannot state them, and the frame and slot benches measure each
# on transistors at every corner.
set_false_path -rise_from [get_clocks slot_clk] -to $pulses
set_false_path -from [get_clocks ring_clk] -to $pulses
