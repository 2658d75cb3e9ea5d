# Phase margin at ss, bcs, 3.0 V, 125 C

**What failed.** With slow devices, bcs passives, 3.0 V, 1.08 V logic and 125 C, the follower loop
of a read has 52.56 deg of phase margin in fast mode at vmid + 0.15 V, crossing over at 75.0 MHz,
against the 55 deg of the phase_margin row. The crossings had run ss_bcs only at 27 C and 3.3 V, and
the stability bench of the time read the margin 2 to 3 deg high, so no row showed it. The row
phase_margin_slow_bcs (bench stability_crossing) now holds the case and stays unmet.

**Why the bench read high.** It injected a voltage at out with hold asserted, so the loop closed
through the hold switch into a 1 kOhm, 4.5 pF model of the bus. Near 75 MHz the impedance at in- is not
far above that of out, and a voltage injection alone then reads the loop gain high. A read closes the
loop through the feedback switch with a cell on the bus instead. The bench now runs that loop, breaks
it at the input pairs' in- gates in a copy of the extracted core and combines a voltage run and a
current run (measure/read_loop.py). At the five corners it gives 55.03 deg at fast to 60.13 deg at
fast_hot, against 57.77 to 62.74 deg from the earlier bench in the sign-off run of 5459fc0.

**Cause.** Slow devices at 125 C and 3.0 V give the output stage its lowest gm and so its lowest pole,
while the bcs Miller capacitors keep the crossover high. The least margin sits where the N pair takes
the tail, vmid to vmid + 0.3 V, where the summed input gm peaks.

**Attempts.** Each was drawn, extracted and run with `signoff sim` on copies of commit 116adc6, at the
crossing and at fast, in both modes at the bench's eleven levels. The replicas are xstack_n_out and
xstack_p_out (1/139 of the output devices), the Miller capacitors xmiller_n and xmiller_p (25.8 um).
The output stage's current at mid-scale in fast mode and the core's supply there are from core_op.sp
at tt on the schematic (1.44 and 2.65 mA before).

| attempt | crossing (deg) | fast (deg) | other figures | result |
|---|---|---|---|---|
| before | 52.56 | 55.03 | | |
| 1: replicas 1/155 (0.58 and 0.968 um) | 53.46 | | | too little, and more current than 3 |
| 2: Miller capacitors 27.1 um (1.1 pF, +10% of area) | 56.03 | 58.36 | slot_error_fast 0.261% at tt, 0.360% at fast_hot | left out |
| 3: replicas 1/150 (0.6 and 1.0 um), Miller 26.5 um | 55.12 | 58.06 | core 2.90 mA, output 1.69 mA | left out |
| 4: replicas 1/150, Miller 27.1 um | 56.65 | 59.46 | as 3 | left out |
| 5: replicas 1/168 (0.545 and 0.909 um) | 57.20 | | core 3.25 mA, output 2.04 mA | left out |

- Attempt 2 met 55 deg but slowed settling. slot_error_fast went from 0.234% to 0.261% at tt, from
  0.375% to 0.386% at fast and from 0.168% to 0.360% at fast_hot (`signoff sim` against the sign-off
  run of 206062f). These are the figures of the stretch row slot_error_fast_stretch, a listed miss, so a
  change that worsens them by over a tenth is not taken. slot_error_slow held (0.258% at tt, 0.252% at
  slow_cold). The crossover fell by 8 to 9% (66.2 to 60.6 MHz at tt, low level).
- The quiescent current is steep in the replica ratio. At 1/150 the core drew 0.25 mA more at
  mid-scale, which would put supply_fast (2.91 mA in the run of 206062f) within about 1% of its 3.2 mA
  limit. Attempt 5 reached 57.20 deg on 0.6 mA more, which by that difference would take supply_fast to about 3.5 mA.
  Attempt 1, between them, gave 53.46 deg. So no replica ratio that keeps supply_fast within its limit
  with margin reaches 55 deg alone.
- Attempts 3 and 4 carry both costs.

So the design keeps its 1.0 pF Miller capacitors and 1/139 replicas, and phase_margin_slow_bcs stays
in signoff/pending with 52.56 deg. A fix that leaves both the settling and the supply alone needs a
change of the loop's shape rather than of its scale: a crossover that tracks the output stage's gm
over the corners, or a lower gm peak where the N pair takes the tail.

**Bench.** The first deck placed the whole storage array on the bus. Its 34 select, reset and track
shifters are latches, and at fast in slow mode gmin stepping and source stepping failed at several
levels. The transient point that followed settled into states with the bias off, with loop gains of
-26 dB at DC. The deck now places the 32 storage cells with their switch gates at the rails, the bus
wire and the open bus reset. Every point then converges by gmin stepping, 98 to 212 s a corner.
