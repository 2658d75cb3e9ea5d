# Port model: failures on the way

The model (model/port.py) and its bench (model/bench.py, `model` in signoff/arkod.toml) are described
in the README. These are the failures we met while building them, with cause and fix.

## Core step deck held nothing

### Symptom

The first core step deck settled a full-scale change down to 1.6 mV at 16 ns, while the read path
(benches/model/slot_fast.sp) was 7 mV off at the same instant after a +FS slot.

### Cause

Two bench slips. The core's vmid pin was tied to out, so the hold switch put out on in- and the hold
did nothing. The sample source also stayed at the old level through the hold, where the bus reset
takes the port's bus to vmid, so the core saw a full-scale input across its pairs during the hold.

### Fix

The vmid pin goes to the board's vmid, and the sample source returns to vmid with the hold and lands
at the new level where a select closes. Neither change explained the 7 mV, which led to the next item.

## The previous slot stays on the bus through in+

### Symptom

In the read path at tt, the -FS cell read after a +FS cell sat 6.2 mV above the -FS cell read after
another -FS cell on the bus itself, from 10 ns after the select until the slot ended. The bus deck
(benches/model/bus.sp, array alone) leaves only 3e-4 of the bus's departure after a reset, and the
reservoir is back within 2 ns.

### Cause

The input pairs come out of the previous slot at its common mode. During the hold they move to vmid,
and the pair that was off forms its channels. That is not over when the bus reset opens, so in+ keeps
drawing charge from the floating bus and then from cell and bus together. The charge depends on the
previous level and on how long the reset and hold last, so the sequencer's reset width (2.29 ns at
the logic side at tt, 1.57 ns at fast, 3.02 ns at slow_cold) matters.

### Fix

The core step deck runs the slot bench's sequence (-FS, +FS, +FS, -FS, -FS) with the sequencer's hold
width and select instant, and the model takes from it the charge that in+ draws between the reset's
opening and the sampling instant beyond its equilibrium charge at the new level (model/fit.py,
memory_fit). The model shares that charge with cell and bus (model/port.py, memory_charge). The slot
deck and the core step deck take their control edges from benches/model/sequencer.sp at the corner.
With fixed bench timing the slot deck read 0.300 % at tt and 0.275 % at fast against slot_fast's
0.223 % and 0.368 %; with the sequencer's edges it reads 0.228 % and 0.367 %.

The memory charge is sensitive to the simulator's tolerance: at reltol 1e-3 the (-FS, +FS) charge
came out 7.8 fC against 13.5 fC at 1e-4, so the core step deck keeps the header's 1e-4.

## Sequencer deck lost its frame at slow

### Symptom

At slow and fast_hot (1.08 V) the sequencer deck wrote `missing_edges = 2`.

### Cause

At fast_hot the start pulse was taken on the 42nd fast clock edge, too close to ready. At slow the
loose tolerance (reltol 2e-3, trtol 40) reached into read slot 0: select 0 fell at a falling clock
edge and select 1 never rose.

### Fix

The ready wait has 46 fast cycles, and the loose tolerance ends 2 ns before start is sampled. The
edges at tt moved by 0.4 ps. The deck takes 200 to 210 s of CPU at tt and slow (ngspice's analysis
time, two runs at once).

## Costs

Each bench run's stderr (command.log) gives the CPU of every deck. In signoff sim runs of the model
bench at each corner (five at once with other work on the machine), the core step deck is the largest
at the cold corners (391 s at fast), because its transient starts from an operating point at -40 C,
which leaves the sparse solver a costly ordering (cold-corner-cpu.md). A power-up start as in the
static decks is the next step.

## model_agreement missed at slow

### Symptom

In the model bench at slow (ss, 3.0 V, 125 C) the model put the down change at 0.524 % against the
transistors' 0.209 %, so model.delta_pct was 0.315 % against the row's 0.2 %. fast_hot came to 0.185 %,
and tt, fast and slow_cold to 0.034 to 0.040 %.

### Cause, as far as we have read it

The memory charge that the model shares on the bus comes from the core step deck, whose bus is held by
a source through 50 Ohm. In the port the bus floats once the reset opens, so the pair that forms its
channels pulls the bus itself, which slows the flow. The hot corners, with the longest reset (3.6 ns at
the logic side at slow) and the slowest pairs, show the largest difference.

### Attempts

1. The model as committed (memory charge from the driven bus): missed at slow, 0.315 %.

The row stands in signoff/pending. The next attempt is a core step deck whose bus floats behind a
storage cell's read switch from the reset's opening on.
