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
