# Sequencer

## Design

The sequencer is one SystemVerilog module (rtl/sequencer.sv) on sg13g2_stdcell. Its control logic runs on the rising edge of clk. In fast mode every rising clk is a slot edge. In slow mode the divider toggles on every clk, and the slot edge is the rising clk at which the divider rises, so slots are 56.2 ns. The divider keeps running while idle.

mode and enable pass through two-flop synchronisers. The mode register loads the synchronised pin only while idle, and drives both the divider and bias_slow. The ready counter is held at zero while the synchronised enable is low, and restarts at zero on every load of the mode register, so ready rises 36 clk cycles after the last mode change or rise of enable. ready is registered one flop ahead of the synchroniser, so it falls on the same edge as bias_enable.

A frame runs as follows:

- A start seen at a rising clk edge while idle, ready, and with the synchronised pin equal to the mode register, sets pending. Track stays high.
- The next slot edge enters the hold slot (track low, bus_reset still high).
- The next 32 slot edges select cells 0 to 31 with busy high. Each of them gives a bus_reset pulse and a core_hold pulse.
- The following slot edge drops select_31, and the port returns to idle with track and bus_reset high.

If the synchronised enable is low at a slot edge during a frame, that edge aborts the frame and the port returns to idle. A start can be accepted at the first clk edge after a frame ends. In fast mode the pending slot then makes the second idle slot, so track is high for at least two slots. In slow mode the earliest next frame leaves one slow slot of 56.2 ns, the same time as two fast slots.

## Slot timer and selects

A clock gate (sg13g2_lgcp_1) passes only the slot edges of a running frame to a chain of kit delay cells. The cells are instantiated by name with keep and dont_touch, because their Liberty function is a buffer.

| tap | after | ends |
|---|---|---|
| tap_7 | five dlygate4sd3_1, one sd2_1, two sd1_1 | bus_reset pulse |
| tap_8 | one more sd1_1 | core_hold pulse |
| tap_10 | two more sd1_1 | select gate (the gap) |
| ring_tap | dlygate4sd3_1 from tap_1, then buf_8 | ring clock |

The pulses and the select gate are nand3 gates of clk itself, a latched copy of the slot enable (sg13g2_dllrq_1, open while clk is low) and the inverted tap. Starting them from clk saves the clock gate's delay at the slot edge. The latch only moves while clk is low, when clk holds every one of these gates off.

Each select is an and2 of its ring bit and a select gate, which is low from the slot edge until tap_10. The 32-bit ring and the bus_reset level register are clocked from ring_tap, about 0.7 ns (fast) to 1.6 ns (slow) after the gate has closed, and settle well before it opens again. A select that should stay low therefore never sees its ring bit change while its gate is open, and no race between a flop's clock-to-Q and the gate decides a glitch.

The ring takes its inputs (first slot and continue) from two flops on the falling edge of clk, so it never captures a value launched by the same slot edge. The control logic reads ring bit 31 one slot later to end the frame.

## Ports

The SPICE subcircuit is `.subckt sequencer VDD VSS clk reset_n start mode enable busy ready track bus_reset core_hold bias_slow bias_enable select_0 ... select_31`.

| port | dir | function |
|---|---|---|
| clk | in | slot clock, 35.6 MHz |
| reset_n | in | asynchronous reset, low active |
| start | in | starts a frame |
| mode | in | 0 fast, 1 slow |
| enable | in | powers the bias generator |
| busy | out | high during the 32 read slots |
| ready | out | high 36 clk cycles after the last mode register change or rise of the synchronised enable |
| track | out | high while idle |
| bus_reset | out | high while idle and in the hold slot, and a pulse at every read slot edge |
| core_hold | out | a pulse at every read slot edge, released after bus_reset |
| bias_slow | out | mode register |
| bias_enable | out | synchronised enable |
| select_0 to select_31 | out | one-hot read select |

## Registers

| register | bits | clock | reset |
|---|---|---|---|
| mode and enable synchronisers | 4 | clk rise | 0 |
| mode register, divider | 2 | clk rise | 0 |
| ready counter, ready | 7 | clk rise | 0 |
| pending, holding, reading, track | 4 | clk rise | 0, track 1 |
| first slot, continue | 2 | clk fall | 0 |
| ring, bus_reset level | 33 | ring clock | 0, level 1 |

## Build

`make sequencer` runs synth/sequencer.tcl in Yosys and synth/json2spice.py, and writes build/sequencer/sequencer.spice and build/sequencer/sequencer_mapped.v. Yosys maps to the typical Liberty corner (flops by dfflibmap, logic by abc, constants by tie cells). The converter orders every instance's pins as in the kit's .subckt lines and fails on a constant, an unknown cell or an unconnected pin. The netlist has 195 cells and 2,544 transistors, of which 52 are flops (sg13g2_dfrbpq_1).

## Results

sequencer_timing runs one fast frame on the netlist with the kit's cell SPICE, 5 fF on every output and clk through 50 Ohm with 0.2 ns edges. Delays are at vdd_logic/2 at the sequencer's outputs, from the rising clk at the clk pin, and are the worst over the 32 read slots.

| figure | fast | tt | slow |
|---|---|---|---|
| bus_reset rise (ns) | 0.106 | 0.142 | 0.206 |
| core_hold rise (ns) | 0.104 | 0.139 | 0.201 |
| select_(k-1) fall (ns) | 0.178 | 0.244 | 0.368 |
| bus_reset width (ns) | 1.502 | 2.216 | 3.506 |
| core_hold fall after bus_reset fall (ns) | 0.071 | 0.110 | 0.176 |
| select_k rise after core_hold fall (ns) | 0.241 | 0.364 | 0.583 |
| gap, bus_reset fall to select_k rise (ns) | 0.313 | 0.475 | 0.759 |
| select_k rise (ns) | 1.924 | 2.835 | 4.472 |
| selected level mid-slot (V) | 1.32 | 1.20 | 1.08 |
| peak of any select outside its slot (mV) | 2.4 | 2.0 | 1.6 |
| track fall, busy rise, busy fall, track rise (ns) | 0.15 to 0.16 | 0.21 to 0.23 | 0.32 to 0.34 |
| ready after bias_enable (clk cycles) | | 36.0 | |
| CPU (s) | 513 | 451 | 462 |

Exactly one select is high in each read slot at every corner. A slow-mode run at tt (mode high through reset, the first five slots of a frame) gave 56.20 ns between consecutive select edges and between bus_reset pulses, ready 36 cycles after the mode register loaded, 2.83 ns from the slot edge to select_0 and 2.22 ns of bus_reset width, in 167 s of CPU.

The RTL's self-checking testbench in Icarus, with its reset test, is described in sequencer-bench.md. The mapped netlist is not simulated in Icarus. It runs on the kit's cell SPICE, in the bench above and in the port's whole-port benches.

## Open points

- bus_reset width at slow is 3.506 ns at the sequencer's output, 6 ps above 3.5 ns, and 1.502 ns at fast. The window allows a spread of 2.33 times and the delay cells spread by 2.31 times, so neither end has margin. The width at the switches also moves with the reset shifter's edge difference.
- The gap from bus_reset to select is 0.31 ns at fast and 0.48 ns at tt, so the 0.5 ns margin for shifter skew is not kept there. It is at least 0.3 ns at every corner.
- With the reset shifter's 1.40 ns at slow (level shifter notes), bus_reset reaches its switch at about 1.6 ns and select at about 5.9 ns. The 2.0 ns shifter budget gives 2.2 ns and 6.5 ns.
- The ring clock is a derived clock from the delay chain. The OpenROAD flow needs it declared as a generated clock, and clock tree synthesis must not re-balance it against clk.
- continue_read drives 31 ring gates without a buffer. Its path has half a clk cycle, so this costs only edge rate.
