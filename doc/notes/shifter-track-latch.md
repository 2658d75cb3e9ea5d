# Track shifter: latch sizing against the output chain

## Symptom

The track shifter drives the write switches of 32 cells (about 0.7 pF on each output with the wire). In shifter_track at the slow corner its worst delay is 1.93 ns. Two attempts to gain margin made it worse:

| latch pull-up | pull-down | slow delay (ns) | sf -40 C 3.6 V delay (ns) |
|---|---|---|---|
| 1/0.5 um | 8 um | 1.93 | 1.24 |
| 2/0.5 um | 12 um | 2.05 | 1.92 |
| 0.7/0.5 um | 8 um | 1.98 | 1.14 |

Widening the predrivers and the first stage (2/5 um, 6/15 um) also added 0.05 ns, because node x then carries more gate.

## Cause

The latch flip and the rise of node x trade against each other. A stronger pull-up slows the pull-down's win, and a weaker one slows x once the latch has flipped. The output chain itself is not the limit.

## Fix

The 1/0.5 um pull-up and 8 um pull-down were kept. The slow corner meets the 2.0 ns limit with 0.07 ns to spare, which is recorded as a thin margin.
