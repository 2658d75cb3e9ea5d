# Sequencer timing bench: time step

## Symptom

The first tt run of sequencer_timing took 1387 s of CPU for 1.28 us, with 10 ps steps through the whole run. A 100 ns slice of the ready wait took 137 s and 24,140 transient iterations.

## Cause

The deck had `tran 10p 1280n`. ngspice limits the step to the print step when no maximum step is given, so every quiet stretch between clock edges was also walked at 10 ps.

## Fix

The deck now runs `tran 0.1n 1280n 0 1n`. The step control still shortens the step at every edge, and the same 100 ns slice took 53 s and 6,600 transient iterations. The operating point, found by source stepping with reset asserted, takes about 15 s of that.
