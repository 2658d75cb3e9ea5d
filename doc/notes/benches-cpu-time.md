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

## Static decks: the step limit in the quiet stretches

### Symptom

Recent sign-off runs on 8 cores took 79 to 93 minutes against the 90 minutes that CI has, and another
bench is on its way. offset is the largest single consumer: 30 mismatch samples at tt of about 178 s
each, 89 CPU-minutes in all. linearity takes 560 to 760 s at each of the five corners.

### Cause

Both static decks run `.tran 0.05n {read_end} 0 0.5n uic` at reltol 1e-4, so every stretch in which
nothing switches costs two time points a nanosecond. In the offset deck at tt most of the run is such a
stretch: after the power-up the port only tracks until the track fall at 500 ns, and the mid-scale
cell is held for 300 ns before its read at 979 ns. Accepted time points of the offset deck at tt,
from the run deck of commit d13ca6e run in ngspice with `wrdata` of v(out) added:

| stretch of the offset deck | 0.5 ns limit | 10 ns limit |
|---|---|---|
| power-up, 0 to 100 ns | 503 | 465 |
| write phase, 100 to 498 ns | 796 | 47 |
| track fall, 498 to 530 ns | 188 | 152 |
| three read slots, 530 to 690 ns | 1,225 | 1,012 |
| final hold, 690 to 980 ns | 581 | 42 |

The power-up, the track fall and the read edges (about 300 points in the first 10 ns of each slot) set
their own steps of 0.03 to 0.2 ns; the step limit binds only in the quiet stretches.

The pacer of benches/fixture/time_step.inc does not suit these decks. Its sine was sized for reltol
1e-3; at 1e-4 it holds the step near 0.18 ns while the window is high, shorter than the 0.5 ns it
would replace. Paced as model_slot is (through the power-up, around the track fall and for 60 ns
after each slot start) with a 10 ns limit, the offset deck at tt took 2,744 accepted points but 1,041
rejected ones and 11,330 iterations against 11,248, and 135 s against 140 s: no saving.

linearity reads 32 cells back to back, 50 ns each, so its only quiet stretch is the write phase: 796
of its 14,607 accepted points at tt. With the 10 ns limit and no pacer at all, which bounds what any
pacing can save, the deck took 11,489 points but 55,782 iterations against 61,751 and 581 s against
643 s (the run decks of d13ca6e at tt, both at once, one thread each). That is 10%, not the quarter
that would justify the change, so linearity keeps its 0.5 ns limit. Its figures moved little:
deviation_pct 0.20527% to 0.20585% of full scale and gain 0.886156 to 0.886158.

### Fix

benches/offset.sp runs with a 10 ns step limit and no pacer; its stimulus is unchanged, so the written
samples, the read timing and the measuring instants are those of before. The figure rests on the
mid-scale read after the 300 ns hold, and that read moved by at most 1 uV in every run below. The two
outer reads, taken 46 ns into a settling slot, only set the gain: unpaced, the +1 V read moved by
32 uV, 35 uV from a run with a 0.1 ns limit. Pacing from 10 ns before each read instant to 1 ns after it
brought it to 15 uV of that run but cost 7% more iterations and did not move input_mv, so it was not taken.

Each pair ran at once, one thread a run, through `signoff sim signoff/arkod.toml offset --corner tt
-j 1 --samples 0` (no mismatch) and `--samples 3`, in the working tree with the change and in a
worktree of commit d13ca6e (`git worktree add --detach`) with the layout's GDS copied in. Without
`--samples` the deck runs the row's 30 samples. Times are each deck's `rusage all`:

| run | input_mv, 0.5 ns | input_mv, 10 ns | gain, 0.5 ns | gain, 10 ns | points, 0.5 ns | points, 10 ns | iterations, 0.5 ns | iterations, 10 ns | elapsed (s), 0.5 ns | elapsed (s), 10 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.08574 | -1.08576 | 0.884186 | 0.884174 | 3,295 | 1,690 | 11,248 | 8,086 | 129.8 | 96.4 |
| tt, sample 1 | -2.02580 | -2.02583 | 0.883602 | 0.883589 | 3,288 | 1,682 | 11,203 | 7,993 | 145.2 | 101.8 |
| tt, sample 2 | 0.113175 | 0.113178 | 0.883584 | 0.883566 | 3,309 | 1,715 | 11,342 | 8,205 | 123.9 | 94.2 |
| tt, sample 3 | 2.40279 | 2.39150 | 0.882306 | 0.882290 | 3,307 | 1,707 | 11,324 | 8,149 | 132.2 | 93.5 |

The four runs took 531 s before and 386 s after, 27% less, with 28% fewer iterations; over the 30
samples that is about 24 CPU-minutes. offset_sigma over the three samples went from 2.2147 mV to
2.2090 mV. input_mv moved by 0.00003 mV or less, except in sample 3, where it moved by 0.0113 mV
because static_run.inc prints the outputs to six digits: the mid-scale read moved from 1.652115 V to
1.652114 V and its printed value from 1.65212 to 1.65211, one step of 10 uV, which is 0.0113 mV at
the input. The figure moves in such steps whatever the deck.

## Whole-port decks: tolerances and step control

### Symptom

The frame and slot benches took 437 of the 630 CPU-minutes of the sign-off run of commit a901323, and
the whole run must come down to 400. Alone at tt on commit 95d5747, slot_fast took 752 s: 27,344
iterations for 5,501 accepted and 1,248 rejected time points, 594 s of matrix load (21.7 ms an
iteration) and 110 s of factoring. frame_fast took 55,070 iterations for 9,708 accepted and 2,384
rejected points.

### Cause

Device evaluation is four fifths of each run, and the iterations follow the time points. The points
go to the edges. In slot_fast at tt the ready wait's 4x clock (0 to 338 ns) took 6.2 accepted points
a nanosecond, about 22 a clock edge, and each slot of the frame about 240 (the clock, bus_reset,
core_hold, both selects and the output's change), against 2 a nanosecond for the pacer alone. Of
ngspice's step control only the truncation error binds: neither the Newton limit itl4 nor vntol or
abstol moved the counts.

### What was tried

Each lever ran as the committed deck with one change, from a copy of a `signoff sim` run folder
through `ngspice -b run.sp` and the bench's post command, one thread a run, beside up to seven other
simulations, so the iterations compare better than the times. "Ready wait" means the first 330 ns of
slot_fast at tt alone (the power-up and the 4x clock), a cheaper screen.

| lever | ready wait: iterations, accepted / rejected points | whole run at tt | taken |
|---|---|---|---|
| none | 10,565, 2,193 / 301 | | |
| KLU (`.option klu`) | 700 ns had not run in 20 CPU-minutes, against 9.4 for Sparse; it also refuses the .ic on vmid | | no |
| vntol 1e-5 or 1e-4, abstol 1e-10 | 10,434, 10,293 and 10,461 | | no |
| itl4 6 or 20, newtrunc | 10,565 each, unchanged | | no |
| chgtol 1e-13 | 8,904, 1,610 / 150 | stopped at 437 ns, "timestep too small" on vdd | no |
| chgtol 3e-14, ready wait unpaced | | stopped at 425 ns, the same | no |
| trapezoidal integration | 9,112, 1,762 / 89 | error_pct 0.2120 against 0.2226 % | no |
| reltol 5e-3 from 50 ns to the ready wait's end, ready wait unpaced | 8,192 (reltol 5e-3 throughout) | figures to the sixth digit, 25,327 iterations; stopped at 240 ns at fast and 93 ns at slow_cold on vdd | no |
| ready wait unpaced | 9,624, 1,951 / 186 | figures to the sixth digit, 26,407 iterations | yes |

In frame_fast at tt trapezoidal integration took 41,056 iterations against 55,070 and moved
select_delay_ns from 3.722 to 3.678, but at slow_cold it stopped at 804 ns ("timestep too small" on
vdd), and with xmu 0.45 and 0.4 at 1,000 and 1,029 ns. Replacing the frame's 0.5 ns step limit by the
pacer of fixture/time_step.inc took 55,686 iterations with the same figures: the edges set the frame's
steps, not the limit. reltol 2e-3 after the ready wait took 42,882 iterations but moved
select_delay_ns by 204 ps and reset_width_ns by 190 ps.

Every loosened tolerance that saved more than a few percent stopped on vdd at some corner, at the
core's bias turn-on in the ready wait or at a select edge. The decks keep gear integration at reltol
1e-3 from the power-up on.

### Fix

The slot benches' pace window (benches/stimulus.py, slot) starts 2 ns before the first normal clock
edge, so the ready wait runs unpaced at the 10 ns step limit and its 4x clock edges set its steps.
slot_fast at tt, with everything else as committed: error_pct 0.22255 %, error_up_pct 0.0362414 %
against 0.0362424 %, history_pct 0.124123 % and gain 0.886879, each as before, and 26,407 iterations
against 27,344.

### In the whole run

The sign-off run of commit fd08e6a (`time bash .ci/run` in a clean clone, 8 cores, alone on the
machine) took 542.8 CPU-minutes and 76.5 minutes of wall time. Its whole-port runs, eight at once,
took 975 to 1,137 s for slot_fast, 1,097 to 1,311 s for slot_slow and 1,852 to 2,117 s for
frame_fast, frame_slow 2,391 s: 399 CPU-minutes, against 437 in the run of a901323. That is still
over the 400 CPU-minutes for the whole run by itself, and ci_wall_time stays in signoff/pending with
the attempts of this note, doc/notes/static-benches-cpu.md and doc/notes/driver-core-layout.md
item 13.
