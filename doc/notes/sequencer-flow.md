# Sequencer: the stock OpenROAD flow

## Flow

The sequencer (rtl/sequencer.sv) goes through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2, from the RTL to a routed and filled design, with its own synthesis. `make flow` runs it with the configuration in flow/ and writes everything under build/flow (FLOW_BUILD), so nothing lands in $FLOW_HOME. The results are 6_final.odb, 6_final.v, 6_final_cells.v (with the fill cells) and 6_final.spef from OpenRCX. `make sequencer-routed` turns the routed netlist into build/sequencer/sequencer_routed.spice.

`python3 -m measure.flow` reads the detailed router's report and runs three OpenROAD sessions on 6_final.odb: one for antennas and open nets (flow/checks.tcl), and one for each of the slow and fast corners with that corner's Liberty, the SPEF and flow/constraint.sdc (flow/timing.tcl). It prints each figure, `violations` as their sum and `worst_slack_ns` as the worst of setup and hold at both corners. A missing report, a missing corner or an unparsed line stops it with no figure. The timing logs (timing_slow.log, timing_fast.log) also hold the worst path to each slot edge output and the early and late arrival at every tap of the delay chain.

The bench `flow` in signoff/arkod.toml runs the whole flow in its own $SIGNOFF_DIR and then measures it. The flow takes about 1.5 CPU minutes, well inside the 6-minute budget, and a bench that builds what it measures needs nothing from `make build` and shares no results with it.

## Settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the stock flow otherwise repairs one corner |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | 142.5 um square die for about 4,000 um2 of cells |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree |
| CTS_ARGS | -clk_nets {clk ring_clk} | see the failures below |
| PRE_CTS_TCL, POST_CTS_TCL | flow/cts_pre.tcl, flow/cts_post.tcl | slot timer off the tree, then hold repair |
| SKIP_CTS_REPAIR_TIMING | 1 | hold repair runs in flow/cts_post.tcl |
| SKIP_INCREMENTAL_REPAIR | 1 | no repair after global routing |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decaps |

The 62 cells that the RTL keeps (clock gate, slot latch, the eleven delay cells, the ring clock's delay and buffer, the pulse and select gates) and the 27 nets between them are marked dont_touch by flow/dont_touch.tcl right after synthesis.

## Slot timer and the clock tree

Twelve of the kept cells take clk directly: the clock gate slot_clock_gate, the slot latch, the pulse gates reset_pulse and hold_pulse and the eight select gates gate_group*. Their edges count from the rising clk at the port, in the budgets and in the Icarus and SPICE benches, so they stay on the port's own net. Only the registers get a clock tree.

flow/cts_pre.tcl moves the twelve clk pins to a net of their own (clk_slot_timer) before clock_tree_synthesis, and flow/cts_post.tcl moves them back to the port's net before hold repair. ODB refuses to move a pin of a dont_touch cell (ODB-0370), so each move lifts dont_touch on that cell and sets it again right after. The tree builder then sees 19 sinks on clk (17 rising-edge flops and the two cloned inverters of the falling-edge pair) and 33 on ring_clk. The registers on clk sit behind two buffers, 0.42 to 0.46 ns at slow and 0.18 ns at fast.

The port's net now drives the twelve cells and the tree's root buffer. These 13 loads exceed Liberty's max_fanout of 8 (report_check_types at both corners), as slot_latch/Q with its ten gates already did. measure/flow.py does not count fanout.

The registers now launch later than the slot timer's clk. That helps hold at the clock gate and the latch and costs setup, which has the whole period. The ring registers are clocked from the chain, so their paths to and from the falling-edge pair and the control logic cross between the two as well. Every crossing holds at both corners:

| check | startpoint | slack at slow (ns) | slack at fast (ns) |
|---|---|---|---|
| clock gate GATE, setup | mode_reg | 26.863 | 27.586 |
| clock gate GATE, hold | holding | 0.880 | 0.368 |
| slot_latch D, setup against its opening at the falling clk | mode_reg | 12.945 | 13.589 |
| slot_latch D, hold | divider | 0.981 | 0.409 |
| ring capture, setup | continue_read | 14.697 | 14.355 |
| ring capture, hold | first_slot | 12.134 | 13.221 |
| ring[31] into the control logic, setup | ring[31] | 24.911 | 26.753 |
| ring[31] into the control logic, hold | ring[31] | 2.573 | 1.098 |

## Constraints

flow/constraint.sdc has clk at 28.1 ns, slot_clk as a generated clock on the clock gate's output and ring_clk as a generated clock of slot_clk on the ring clock buffer's output. Clocks are propagated, so the ring clock carries the delay of the chain, and the derates are 0.95 early and 1.05 late. Inputs and the registered outputs have 20% of the period outside. mode and enable are cut, since they enter through synchronisers.

The slot edge outputs are gates of clk and of the taps. Their budgets count from the rising clk at the port and are the slow corner's switch budgets less the shifter's 2.0 ns (select on is budgeted at the sequencer's output). The fast corner's budgets scale with the same spread of the cells, so the slow ones are timed at both corners.

| edge | max delay (ns) |
|---|---|
| bus_reset and core_hold on | 0.6 |
| select(k-1) off | 1.0 |
| select(k) on, through the chain and from the ring registers | 4.6 |

Launches from the falling clk, the slot latch and the falling taps are cut, because clk holds the gates off while those move. The pulse ends and the level register's change inside the reset pulse are cut too. They are races between two taps of one chain, which no single-path budget states, and the frame and slot benches measure them on transistors.

## Results

Run by `signoff sim signoff/arkod.toml flow --corner tt --out /tmp/helperB2/sim1` on commit c8d946c plus the working-tree changes, and by `time make flow FLOW_BUILD=/tmp/helperB2/flow1`, which gave the same netlist. The earlier column is the flow with the slot timer behind the tree (commit 5459fc0 plus its working tree).

| figure | slot timer behind the tree | slot timer on the port |
|---|---|---|
| detailed routing violations | 0 | 0 |
| antenna violations | 0 | 0 |
| open nets | 0 | 0 |
| setup slack, slow (ns) | -0.813 | -0.479 |
| hold slack, slow (ns) | 0.293 | 0.293 |
| setup slack, fast (ns) | 0.313 | 0.456 |
| hold slack, fast (ns) | 0.123 | 0.124 |
| worst slack (ns) | -0.813 | -0.479 |
| core utilisation of the 142.5 um square die | 43% (4,837 um2) | 41% (4,643 um2) |
| cells after routing, without fill | 268 | 257 |
| clock buffers, dummy loads, hold buffers | 21, 11, 16 | 14, 9, 14 |
| CPU of `make flow` (s) | 91 | 81 (70.1 user, 10.7 sys) |
| CPU of the bench (s) | 84 to 95 | 82 (72.1 user, 10.3 sys) |

Synthesis gives 202 cells. The others after routing are the tree builder's buffers and dummy loads, the hold buffers (dlygate4sd3_1), 9 port buffers, the reset buffer of the slot latch, buffers from the placement repair and the cloned clock inverters. The routed design also carries 1,893 fill cells.

The worst fast setup path is now bus_reset and core_hold on (0.144 ns of 0.6 ns), and the worst hold at both corners is at the synchronisers' second flops. The slot edges at slow:

| path | arrival before (ns) | arrival now (ns) | budget (ns) | slack (ns) |
|---|---|---|---|---|
| select on, clk through the clock gate and the chain (select[23]) | 5.39 | 5.079 | 4.6 | -0.479 |
| bus_reset on | 0.68 | 0.345 | 0.6 | 0.255 |
| core_hold on | 0.67 | 0.340 | 0.6 | 0.260 |
| select off | 0.95 | 0.597 | 1.0 | 0.403 |
| select on from the ring registers | 3.44 | 3.101 | 4.6 | 1.499 |

The worst select path at slow, late derate, by cell:

| cell | delay (ns) | arrival (ns) |
|---|---|---|
| clk port, driver model and wire to 13 loads | 0.084 | 0.084 |
| slot_clock_gate (lgcp_1) | 0.169 | 0.253 |
| delay_0 to delay_4 (dlygate4sd3_1) | 2.960 | 3.213 |
| delay_5 (dlygate4sd2_1) | 0.293 | 3.506 |
| delay_6, delay_7 (dlygate4sd1_1) | 0.425 | 3.931 |
| delay_8 to delay_10 (dlygate4sd1_1) | 0.663 | 4.594 |
| select_end (inv_2) | 0.106 | 4.700 |
| gate_group[5].open (nand3_1) | 0.161 | 4.861 |
| select_and (and2_1) to select[23] | 0.217 | 5.079 |

bus_reset on is the clk port (0.086 ns), reset_pulse (0.134 ns) and reset_output (0.124 ns and 1 ps of wire). core_hold on is the clk port (0.086 ns), hold_pulse (0.151 ns) and hold_output (0.103 ns).

Taking the slot timer off the tree removed 0.31 ns from the select edge and 0.33 ns from the pulse starts. The select edge still misses its budget by 0.48 ns. Without the derate the Liberty slow corner gives 4.82 ns for it, against 4.47 ns from the kit's cell SPICE without wires (sequencer_timing).

## Delay chain at the corners

We took the arrivals below from the same two timing sessions, at slow with the late derate and at fast with the early one. Times count from the rising clk at the port.

| point | slow, late (ns) | fast, early (ns) |
|---|---|---|
| clk at the clock gate | 0.084 | 0.035 |
| slot_clock_gate GCLK | 0.253 | 0.096 |
| tap[0] | 0.833 | 0.326 |
| tap[1] | 1.437 | 0.563 |
| tap[2] | 2.037 | 0.798 |
| tap[3] | 2.626 | 1.029 |
| tap[4] | 3.213 | 1.259 |
| tap[5] | 3.506 | 1.372 |
| tap[6] | 3.710 | 1.449 |
| tap[7] | 3.931 | 1.532 |
| tap[8] | 4.163 | 1.617 |
| tap[9] | 4.376 | 1.695 |
| tap[10] | 4.594 | 1.778 |
| bus_reset rise | 0.345 | 0.126 |
| bus_reset fall | 4.194 | 1.626 |
| select[0] rise | 5.070 | 1.952 |

The reset width below is bus_reset's fall less its rise. tap[7] less the clk arrival at reset_pulse gives the same within 5 ps. One dlygate4sd1_1 takes 0.218 ns at slow and 0.083 ns at fast as delay_10 in the gap chain, and 0.221 ns and 0.083 ns as delay_7 in the reset chain. Removing one shifts every later edge by that much:

| figure | limit | now | select_end from tap[9] | one sd1_1 less in the reset chain | both |
|---|---|---|---|---|---|
| select on, slow (ns) | <= 4.6 | 5.079 | 4.861 | 4.858 | 4.640 |
| reset width, fast (ns) | >= 1.5 | 1.500 | 1.500 | 1.417 | 1.417 |
| reset width, slow (ns) | <= 3.5 | 3.849 | 3.849 | 3.628 | 3.628 |
| bus_reset off to select on, fast (ns) | >= 0.3 | 0.326 | 0.243 | 0.326 | 0.243 |

The limits on the width and the gap apply at the switches, so the shifters' edge difference adds to these figures. Neither change alone brings the select edge under 4.6 ns at slow, and each breaks a fast-corner limit. The shorter gap chain leaves 0.24 ns between bus_reset and select, and the shorter reset chain leaves a 1.42 ns pulse. Both together still miss by 40 ps. The chain stays as it is. With the late derate the Liberty slow corner also puts the reset width at 3.85 ns today, where the transistor bench gives 3.506 ns, 6 ps above the limit. The STA does not check the width, since the pulse ends are cut.

## Routed netlist as SPICE

synth/routed2spice.py reads the routed netlist through Yosys (kit cells as Liberty blackboxes) and writes the same .subckt line as build/sequencer/sequencer.spice, every instance in the kit's SPICE pin order, and one capacitor to VSS for each net with its total capacitance from the SPEF (253 nets). Fill cells are kept, since the kit gives them a subckt (an empty one). The tree builder's dummy loads leave their outputs open, and each such output gets a node of its own. `make sequencer-routed` took 77 s of CPU with the flow.

A quick ngspice run of build/sequencer/sequencer_routed.spice from the same commit and working tree, 300 ns at tt (vdd_logic 1.2 V, 27 C, one thread), with 42 cycles of a 3 ns clock for the ready wait and then the 28.1 ns clock with 0.2 ns edges, took 525 s of CPU. Times are at 0.6 V, from the clk edge at 0.6 V:

| figure (ns) | behind the tree | on the port | mapped netlist, no wires |
|---|---|---|---|
| select_0 on | 3.39 | 3.13 | 2.84 |
| select_1 on | 3.39 | 3.17 | |
| bus_reset on | | 0.14 | 0.14 |
| bus_reset width | | 2.42 | 2.22 |
| bus_reset off to select_1 on | | 0.61 | 0.48 |
| select_0 off | | 0.28 | 0.24 |

ready rose at 126.7 ns. The earlier routed run gave 3.5 ns for select_0 counted from the start of the clk edge, which is 3.39 ns from its middle. That run also reported 940 s of CPU, but its deck ran the transient twice (once in batch mode and once from its control block), and one pass took 549 s. The mapped netlist's figures are sequencer_timing's at tt, with clk through 50 Ohm. The routed netlist is still 0.29 ns later on the select edge and has a 0.2 ns longer reset pulse at tt, from its wires.

## Failures met

- OpenROAD's Verilog reader stopped at link_design with "stoi". The cause was the RTL's `dont_touch = "true"` attribute in Yosys's netlist, which the reader takes for a number. mk/flow.mk removes that attribute from 1_2_yosys.v before the floorplan, and flow/dont_touch.tcl sets dont_touch in OpenROAD.
- The kept cells lost their supply connections (ODB-0383), because global_connect skips dont_touch instances. flow/dont_touch.tcl connects VDD and VSS before it marks them.
- Timing-driven placement stopped with RSZ-3006 on slot_enable, whose ten loads are kept gates. The nets between kept cells are now dont_touch as well.
- The same error came back on reset_n, which also reaches the kept slot latch. A buffer (slot_latch_reset) now drives the latch's reset, so the resizer can split reset_n among the registers.
- Clock tree synthesis stopped with ODB-0370 when it moved the clk pins of kept cells. At first flow/cts_pre.tcl lifted dont_touch from the 12 kept cells on clk for the tree alone. The tree then put three buffers (0.45 ns at slow) ahead of the slot timer, so that bus_reset and core_hold missed their 0.6 ns budget and the select edge missed its own by 0.81 ns. The slot timer is now taken off clk for the tree, as described above.
- The tree builder then crashed (signal 11 in separateMacroRegSinks). It follows clk through the pulse gates and reaches hold_output, an inverter that drives only a port. Stopping the clock at those pins with set_sense did not help, and `-type data` is not supported by OpenSTA. Naming the clock nets (-clk_nets {clk ring_clk}) keeps the builder off the gates and the chain.
- Setup repair after the tree stopped with an assertion in OpenSTA (RequiredVisitor, from journalRestore). Its only setup misses are the kept select paths, which it cannot change. Only hold is repaired after the tree, and the repair after global routing is skipped.

## Open points

- The select edge misses its 4.6 ns budget by 0.48 ns at slow with the derate. No single dlygate4sd1_1 less closes it without breaking a fast-corner limit.
- The clk port drives 13 loads against Liberty's fanout limit of 8, and slot_latch/Q drives 10.
