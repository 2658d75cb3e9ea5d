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
came out 7.8 fC against 13.5 fC at 1e-4, so the core step deck keeps the header's 1e-4. That deck
drove the bus through 50 Ohm; the one that replaced it is described under model_agreement below.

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

## Agreement read on the worse change

### Symptom

model.delta_pct was the difference of the worse change of each side, so at tt the model's up change
of -0.169 % against the transistors' +0.032 % went unread, and the row showed 0.033 %.

### Cause

The figure compared max(|up|, |down|) of the model with that of the transistors. Where one change
dominates both sides, the other change can have any value, sign included.

### Fix

model.delta_pct is now the larger of delta_up_pct and delta_down_pct, each the difference of one
change (model/bench.py, agreement). Read that way, the committed model missed the row at tt and slow
(attempt 1 below).

## model_agreement missed at tt and slow

### Symptom

With the agreement read on each change, the committed model was off by 0.201 % at tt and 0.316 % at
slow. Its up change had the wrong sign at tt, slow and slow_cold, and at slow its down change read
0.524 % against the transistors' 0.209 %.

### Cause

We ran a copy of benches/model/slot_fast.sp whose port has a probe on the core's in+, at tt and slow,
and compared it effect by effect with the block decks.

- The memory charge of the first core step deck did not describe the port. In the port at tt the
  charge that in+ draws beyond its equilibrium by the sampling instant was -4.6, -8.0, -10.9 and
  +10.4 fC after the changes (-FS, +FS), (+FS, +FS), (+FS, -FS) and (-FS, -FS); the deck's bus,
  driven through 50 Ohm with 45 ns windows, gave +13.5, -4.4, -14.1 and +6.3 fC. A deck with a
  floating bus and the same 45 ns windows still gave +8.5 fC for (-FS, +FS), and one with slots of
  28.1 ns from an idle port -1.9 fC. The charge depends on what the pairs went through before: in the
  port the -FS cell before the up change is the first read after the idle port, one slot long.
- The output moves while the hold opens the loop. In the transistors it left -1.17 V and stood at
  -0.70 V at the bus edge at slow; the model started each change from the previous output.
- With that start missing, the fitted delay came out negative and was clipped to zero, which made the
  model's changes late: at slow the down change had settled to 0.48 % in the model against 0.09 % in
  the deck at the sampling instant.

### Attempts

Each attempt ran `signoff sim signoff/arkod.toml model --corner C -j 1` at the five corners. Figures
are in % of full scale, model / transistors for each change, then their differences.

1. The model as committed (95d5747, a clean worktree of it): memory charge from the driven bus.

| corner | up change | down change | delta_up_pct | delta_down_pct | delta_pct |
|---|---|---|---|---|---|
| tt | -0.169 / +0.032 | +0.194 / +0.227 | 0.201 | 0.033 | **0.201** |
| slow | -0.174 / +0.102 | +0.524 / +0.209 | 0.276 | 0.316 | **0.316** |
| fast | -0.168 / -0.041 | +0.326 / +0.367 | 0.127 | 0.041 | 0.127 |
| slow_cold | -0.015 / +0.076 | +0.140 / +0.176 | 0.091 | 0.037 | 0.091 |
| fast_hot | +0.050 / +0.119 | +0.355 / +0.169 | 0.069 | 0.185 | 0.185 |

2. A core step deck that reads the slot bench's levels as the port does, and the output's start after
   the hold (working tree on 95d5747). benches/model/core_step.sp holds the array's reservoir and bus
   reset, five storage cells written with -FS, +FS, +FS, -FS and -FS, and the rest of the bus as one
   capacitor (the array's 100 fF wire estimate and 27 cells, each as the cell deck measures its bus
   side). It idles with the reset closed and reads the five cells in slots of the mode's length, with
   the sequencer's edges, so the bus floats from the reset's opening until the next select. The fit
   takes the output at the bus edge after a hold against the output before it (model/port.py,
   held_output), and the delay may be negative. At tt the deck's memory charges were +11.2, -1.8,
   -12.0 and -5.0 fC for (-FS, -FS), (-FS, +FS), (+FS, -FS) and (+FS, +FS); the up change's
   difference from its reference, 3.2 fC, came within 1.2 fC of the port's.

| corner | up change | down change | delta_up_pct | delta_down_pct | delta_pct |
|---|---|---|---|---|---|
| tt | -0.031 / +0.032 | +0.218 / +0.227 | 0.064 | 0.008 | 0.064 |
| slow | +0.119 / +0.102 | +0.151 / +0.209 | 0.017 | 0.058 | 0.058 |
| fast | -0.077 / -0.041 | +0.330 / +0.367 | 0.036 | 0.036 | 0.036 |
| slow_cold | -0.002 / +0.076 | +0.115 / +0.176 | 0.078 | 0.061 | 0.078 |
| fast_hot | +0.018 / +0.119 | +0.208 / +0.169 | 0.101 | 0.039 | 0.101 |

model_agreement is met at every corner. The 0.1 % aim for each change is met but for the up change at
fast_hot (0.101 %). What remains is mostly the core's tail: in the core step deck at tt and slow the
transistors were still 0.03 to 0.15 % of full scale from their level at 20 ns, where the two-pole
model has settled by about 15 ns. The model takes
the memory charge at the sampling instant for the whole slot; in the port at tt it moved by 1.5 fC
between 20 ns and 1 us after a select, about 0.014 % of full scale.

The transistors' figures of attempt 2 are those of attempt 1 to the third decimal. The working tree
held other work as well, among it benches/fixture/power_up.inc, which the slot deck includes.

## Costs

Each bench run's stderr (command.log) gives the CPU of every deck. CPU in seconds, attempt 1 / attempt
2, from the runs above (three to eight ngspice runs at once on the 8 cores):

| deck | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| sequencer | 283 / 239 | 288 / 247 | 212 / 225 | 276 / 302 | 197 / 210 |
| cell | 7 / 5 | 7 / 4 | 5 / 6 | 5 / 7 | 5 / 5 |
| bus | 34 / 26 | 38 / 24 | 29 / 36 | 31 / 28 | 25 / 30 |
| core | 61 / 40 | 46 / 33 | 199 / 49 | 89 / 45 | 53 / 32 |
| core_step | 180 / 102 | 118 / 104 | 396 / 102 | 238 / 130 | 134 / 97 |
| slot_fast | 82 / 72 | 96 / 65 | 88 / 82 | 82 / 82 | 58 / 69 |
| bench, with the fit and records | 664 / 500 | 615 / 494 | 946 / 516 | 745 / 609 | 491 / 458 |

The sequencer deck does the same work in both attempts, so its figures show how much the load on the
machine moves a figure.

- core: each operating point starts with gmin stepping (`optran 0 1 1`), and the mode and level are
  set by alter, so the circuit is ordered once. At fast that took 54 s against the 199 s of attempt
  1, with the same noise, transfer (within 1 uV), crossovers and margins.
- core_step: from a power-up with uic instead of an operating point. At fast the deck from an
  operating point took 492 s with 35,108 fill-in non-zeroes, from the power-up 140 s with 3,789, and
  the model's changes came out the same to 0.0001 %. At tt the two starts differed by 0.001 %. A
  400 ns power-up and an 800 ns one gave the same parameters at fast. The slot benches' step pacer
  made the deck slower at its reltol of 1e-4 (195 s against 128 s at tt, changes within 0.003 %), so
  the deck holds its step to 1 ns instead.
- sequencer: left as it was. At tt, looser tolerances cost more than they saved or moved the edges:
  reltol 5e-3 up to the start (from 2e-3) took 8,166 iterations there against 6,994, abstol 1e-10 with
  vntol 1e-4 took 7,852, and reltol 1e-3 in the measured slots took 243 s against 269 s but moved the
  select's rise by 44 ps (3e-4 moved it by 29 ps).

The bench stays over the 400 s target at every corner, and the sequencer deck is about half of it.

## Model fault

fault_circuit_model (tests/faults/miller_side.patch) draws and writes both Miller capacitors 19.9 um
square in place of 24.9 um. phase_margin catches it: `signoff sim signoff/arkod.toml stability` on
a patched copy of 95d5747 gave 48.0 deg at tt and 43.6 deg at fast against 55. The model's figures at
tt, from `signoff sim signoff/arkod.toml model --corner tt -j 1` in a worktree with the patch applied
and `make deps build` run there, beside attempt 2's run at tt:

| figure at tt | attempt 2 | with the fault |
|---|---|---|
| loop crossover / phase margin at mid-scale, fast mode (core deck) | 93 MHz / 66.0 deg | 135 MHz / 49.9 deg |
| slew rates up / down, fast mode (V/us) | 347 / 325 | 943 / 850 |
| slew rates up / down, slow mode (V/us) | 321 / 229 | 531 / 424 |
| up change, model / transistors (%) | -0.031 / +0.032 | -0.038 / +0.002 |
| down change, model / transistors (%) | +0.218 / +0.227 | +0.199 / +0.192 |
| model.delta_pct (%) | 0.064 | 0.040 |
| random frames, fast mode: worst slot / 99th percentile (%) | 0.220 / 0.178 | 0.200 / 0.163 |
| noise estimate (uV) | 185 | 238 |

The model follows the fault, so model_agreement does not catch it and is not meant to.
