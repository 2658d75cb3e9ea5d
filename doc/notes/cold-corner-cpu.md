# CPU time of the static benches at -40 C

## Symptom

In the sign-off run of commit 0e9bbc8 (all benches at once on 8 cores), linearity took 10 to 11
minutes at tt and slow, 46 minutes at fast, and had not finished after its 60-minute limit at
slow_cold. startup took 3 minutes at tt and 27 at slow_cold. In the run of cbbabe0, with the final
core, linearity and startup found no operating point at slow_cold at all. Both slow corners are at
-40 C. The whole-port frame and slot benches, which start from a power-up with `uic`, ran as fast at
slow_cold as at tt.

## Cause

The DC operating point, not the models. ngspice's sparse solver chooses its ordering once, when it
first factors the matrix, and keeps it for the whole run. After a DC operating point with the -40 C
models that ordering carries about eight times the fill-in of the same deck started with `uic`, and
every later step of the transient pays for it in factor time. At slow_cold the operating point is not
found at all.

The startup deck with its `.nodeset` start (as of commit 19c3a22) and the same deck started from a
power-up with `uic` (benches/fixture/power_up.inc), both cut to 300 ns, run one at a time with
`rusage all` through `signoff sim ... --corner C` while a whole sign-off run held the eight cores, so
the times compare with each other rather than with an idle machine:

| 300 ns startup deck | start | elapsed (s) | matrix factor (s) | iterations | fill-in non-zeroes |
|---|---|---|---|---|---|
| tt | operating point | 14.9 | 1.7 | 1,751 | 6,297 |
| tt | power-up, `uic` | 20.4 | 2.2 | 2,804 | 5,228 |
| fast (-40 C) | operating point | 52.3 | 36.8 | 1,949 | 47,705 |
| fast (-40 C) | power-up, `uic` | 22.5 | 2.4 | 3,131 | 5,228 |
| slow_cold (-40 C) | operating point | 366.4, then stops | | 4,694 | 97,390 |
| slow_cold (-40 C) | power-up, `uic` | 24.4 | 2.8 | 3,349 | 5,228 |

At slow_cold the operating point fails after gmin stepping, source stepping and the transient start
("Timestep too small; initial timepoint: trouble with node vdd"). From a power-up the fill-in is the
same at every corner, and the cold corners cost what tt costs.

Attempts before the cause was found, on the 300 ns deck at slow_cold with an earlier core (op start,
194 s of which 165 s factoring): `.option klu` stops with "out of memory" on these OSDI models;
`pivtol=1e-10`, `pivrel=0.1` and `gmin=1e-10` did not lower the factor time; storage cells without
their switches took 180 s against 196 s. A DC sweep of 200 devices of each kind at -40 C and 27 C took
the same time.

## Fix

- linearity, offset and startup start from a power-up with `uic` (benches/fixture/power_up.inc), as
  the frame and slot benches do: the board's 100 nF, the vmid pad, the reservoir, the bus and the
  output start at mid-supply. linearity and offset keep track high for 500 ns before the first read
  (benches/stimulus.py, WRITE_NS). After 200 ns, the first read of a four-level linearity deck at tt
  sat 0.2 mV above the trend of the rest; after 500 ns all four reads lay a constant -63 uV from those
  of the operating-point start.
- Every deck ends its control block with `rusage all`, so each run log carries its elapsed time, its
  factor time and its fill-in.
- linearity's time-out falls from 120 to 60 minutes and startup's from 60 to 30.

In the sign-off run of commit d97da08 (eight runs at once, `rusage all` at the end of each run log),
linearity took 363 s at tt, 326 at slow, 420 at fast and 370 at slow_cold, with 5,254 to 5,263 fill-in
non-zeroes and 41 to 53 s of factoring; startup took 93 to 105 s at every corner with 5,228. Against
the run of 0e9bbc8 (linearity 46 minutes at fast, startup 27 minutes at slow_cold) the cold corners now
cost what the warm ones do.

noise and stability still start from a DC operating point, which .noise and the loop-gain analysis
need. In the same run noise carried 47,907 fill-in non-zeroes at fast and 87,967 at slow_cold against
6,281 at tt, and took 49 s and 178 s against 8.5 s. On the extracted core the same bench took 608 s at
fast and 1,541 s at slow_cold.

The ordering comes from the plain Newton solve with which ngspice begins every operating point. On
these decks it never converges, and gmin stepping follows, but at -40 C its first factorization has
already ordered the matrix. noise, stability and core_loop now skip that solve and begin with gmin
stepping (`.option noopiter` in noise, `optran 0 1 1` in benches/fixture/loop_gain.inc). The noise
deck's operating point at fast then took 11.6 s with 10,297 fill-in non-zeroes against 167.7 s with
165,578, and the whole noise bench at slow_cold 24.8 s (doc/notes/static-benches-cpu.md).
