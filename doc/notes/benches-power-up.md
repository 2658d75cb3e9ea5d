# Whole-port benches start from a power-up

## Symptom

The first frame_fast run at tt stopped before the transient: gmin stepping, source stepping and the
transient operating point all failed ("timestep too small"), and every node voltage came out as NaN.
The startup bench failed in the same way when it began with enable low.

## Cause

The sequencer's reset clears the enable synchroniser, so at time zero the bias generator is off and the
driver core carries no current. Its inner nodes are then held only by leakage, and ngspice finds no
operating point for the disabled core. A second case is described in core-operating-point.md: with the
hold switch closed, both core inputs sit on vref and the follower has no DC feedback.

## Fix

- The frame and slot benches start with `uic` from a power-up. The board's 100 nF, the vmid pad, the
  reservoir, the bus and the output start at mid-supply through `.ic`, so that the board capacitor needs
  no 50 us to charge. The ready wait then covers the bias settling, which the startup bench measures at
  171.5 ns at tt.
- The startup bench starts enabled, drops enable at 100 ns and judges the rise 2 us later.
- The static benches (linearity, offset, startup) start from the same power-up, through
  benches/fixture/power_up.inc: a `.nodeset` start found no operating point at slow_cold and cost
  eight times the fill-in at -40 C (cold-corner-cpu.md).

The power-up costs about a minute of CPU for its first 100 ns in frame_fast at tt.
