# CPU time of the whole-port benches

## Symptom

Alone at tt, frame_fast took 15 minutes of CPU and slot_fast and slot_slow about 15 minutes each. In
a whole sign-off run with eight benches at once, each slot run had used 29 minutes and none had
finished, which put the run on course for about 100 minutes against the 120-minute limit of CI.

## Cause

The sequencer (195 cells, 2,544 transistors) switches at every clock edge, and at reltol 1e-4 each
edge costs many small time steps of the whole port. Eight runs at once also share the memory bus, so
each ran about twice as slowly as alone.

## Fix

The four whole-port decks set reltol to 1e-3 and keep the 0.5 ns step limit. At tt this cut
frame_fast from about 900 s to 366 s of CPU and slot_fast from about 900 s to about 300 s. The
figures moved little against 1e-4:

| figure at tt | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| slot_fast error_pct | 0.1027 % | 0.1046 % |
| slot_fast history_pct | 0.0521 % | 0.0529 % |
| frame_fast select_delay_ns | 3.559 | 3.624 |
| frame_fast reset_width_ns | 2.337 | 2.368 |
| frame_fast supply_ma | 2.1658 | 2.1666 |

A looser step limit (2 ns) saved nothing more and moved the slot error to 0.1235 %, so it was not
taken. The static benches keep reltol 1e-4.

With the final core, frame_fast at tt took 1,246 s alone (`make frame` at commit d97da08, 1,252 s of
user CPU time by `/usr/bin/time`) and 1,181 s in the sign-off run of the same commit with eight runs at
once, so on this machine eight runs did not slow each other; the 366 s above were measured on an earlier
core and deck and do not describe the present ones.

## Holds paced by a window, not by the step limit

### Symptom

In the sign-off run of commit b0fc46d the frame and slot benches took about 80% of the CPU, and each
slot run took 1,242 to 1,407 s. With a fifth corner and the extracted core to come, the run would no
longer fit in the 90 minutes that CI has for it.

### Cause

slot_fast simulates 4.78 us with a 0.5 ns step limit, so it takes at least 9,565 time points, and the
four 1 us holds between the full-scale changes take at least 8,000 of them, although nothing switches
in a hold: the clock stops and the output sits on its held level. slot_slow is the same at 5.1 us.

### Fix

The deck's step limit is 10 ns now, and benches/fixture/time_step.inc holds a 200 MHz sine on a 1 pF
capacitor of its own, gated by pace_window. The stimulus generator (benches/stimulus.py, pace_window)
writes that window high from 2 ns before each slot edge until 60 ns after it, and low in the holds.
While it is high the sine's truncation error holds the step short; in the holds the step grows up to
10 ns. A deck of the sine alone (time_step.inc with a window high for 100 ns, low for 1 us and high
again, reltol 1e-3, 10 ns limit, run once in ngspice and not committed) took steps of 0.68 ns on
average and 0.97 ns at most in the window and 10 ns in the hold, so on its own the pacer allows steps
longer than the earlier 0.5 ns limit; in the port the switching edges shorten them further. What
matters is the figures, and the comparison below shows them. The sine reaches no node of the port, so the port, the 1 us references,
the full-scale changes and the sequencer's transistors are the same as before.

Both benches at tt on commit 32d8f5c, through `signoff sim signoff/arkod.toml slot_fast slot_slow
--corner tt -j 2`, paced, and in a copy of the same commit with the 0.5 ns step limit, no time_step.inc
and no pace_window source (each deck's `rusage all`, one thread a run, two runs of each kind at once):

| figure | slot_fast, 0.5 ns limit | slot_fast, paced | slot_slow, 0.5 ns limit | slot_slow, paced |
|---|---|---|---|---|
| error_pct (% FS) | 0.173824 | 0.173996 | 0.276734 | 0.276925 |
| history_pct (% FS) | 0.126799 | 0.126785 | 0.115405 | 0.115482 |
| error_up_pct (% FS) | -0.006043 | -0.006327 | -0.096089 | -0.096004 |
| gain | 0.899638 | 0.899639 | 0.902117 | 0.902117 |
| accepted time points | 12,895 | 5,560 | 13,781 | 6,465 |
| iterations | 41,321 | 27,509 | 44,310 | 30,978 |
| elapsed time (s) | 952 | 618 | 1,003 | 693 |

error_pct moved by 0.0002% of full scale in each mode and history_pct by 0.0001% or less, against the
0.01% that the change may move them. Each run took about a third less time. The frame benches have no
holds and keep the 0.5 ns limit.
