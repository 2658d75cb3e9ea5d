# Routed sequencer netlist under the port's benches

## Symptom

`make sequencer-routed` writes the flow's routed sequencer as SPICE (build/sequencer/sequencer_routed.spice):
the 257 placed cells with the clock tree's 14 buffers and 9 dummy loads, 14 hold buffers and the port
buffers, and one capacitor to VSS a net with its SPEF total. With that netlist included in place of the
mapped one, `signoff sim signoff/arkod.toml slot_fast --corner tt` stopped at 353.1 ns with "Timestep too
small ... trouble with node vdd", after 600 s of CPU. At that instant start has just risen with clk low
and ready high, so the frame is about to be accepted. No select had opened yet.

## Runs

Each deck below is slot_fast cut to 380 ns, with the same stimulus and tolerances, in a copy of commit
c8d946c with the flow of 340dee8 (`signoff sim` at tt, one thread a run, two or three runs at once, so the
CPU figures carry a few percent of contention).

| sequencer netlist | result | CPU (s) | iterations | accepted points |
|---|---|---|---|---|
| mapped (Yosys, no wires) | ran to 380 ns | 347 | 10,285 | 2,348 |
| routed | stopped at 353.1 ns | 627 | 36,852 | 3,116 |
| routed, no wire capacitors | ran to 380 ns | 580 | 15,647 | 2,937 |
| routed, no dummy loads of the tree | ran to 380 ns | 693 | 18,254 | 3,328 |
| routed, 1 fF on each dummy load's open output | stopped at 353.1 ns | 652 | 36,660 | 3,124 |

Removing either the wire capacitors or the dummy loads lets the run pass the start edge. Neither is the
routed design, and with both in the run stops at the same instant, so we have not found the cause. Where
the routed variants ran, they took 1.7 to 2 times the mapped netlist's CPU for the same 380 ns, at 5.3 to
5.5 iterations an accepted point against 4.4.

## Effect on the slot edges

The routed sequencer alone at tt (a deck of the routed netlist with a 3 ns clock for the ready wait and then
the 28.1 ns clock, 300 ns, one thread) gave select_0 3.13 ns after the rising clk against 2.84 ns for the
mapped netlist in sequencer_timing, and a 2.42 ns bus_reset pulse against 2.22 ns. The flow's STA puts the
select edge at 5.079 ns at slow with the 5% late derate (doc/notes/sequencer-flow.md).

## Decision

The frame and slot benches keep the mapped netlist. At 1.7 to 2 times the CPU, the four whole-port benches
(about 400 of the whole run's 515 CPU-minutes on 5459fc0) would take the run past 700 CPU-minutes and close
to CI's 120 minutes, before the convergence stop is solved. The item stays in signoff/pending as
sequencer_routed_netlist with these figures.
