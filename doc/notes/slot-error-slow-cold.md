# Slot error at slow_cold in fast mode

## Symptom

In the sign-off run of commit 4e08fab, slot_fast gave 1.687% of full scale at slow_cold (ss, 3.0 V,
-40 C), against the specification's 0.5%. The rising change was fine (-0.052%); the falling change from
+FS to -FS was still 41 mV above its 1 us reference 20 ns after the select. The other corners gave
0.105% (tt), 0.289% (slow) and 0.075% (fast), and slot_slow met 0.5% at every corner.

The output after the select of the falling change, read from that run's frame.txt against the held
-FS reference of cell 4:

| after the select (ns) | 4 | 8 | 12 | 14 | 16 | 18 | 20 | 22 |
|---|---|---|---|---|---|---|---|---|
| slow_cold, error (mV) | 1346 | 292 | 120 | 127 | 197 | 87 | 41 | 20 |
| slow, error (mV) | 1149 | 512 | 104 | 50 | 26 | 14 | 7 | 3 |
| tt, error (mV) | 591 | 56 | 16 | 6 | 2 | 0 | 0 | 0 |

## Cause

Not settled yet, but a slot_fast run at slow_cold with the core's inner nodes saved points at the
folding nodes. Voltages during the falling change, against the same select (vdd = 3.0 V):

| after the select (ns) | -1 | 2 | 4 | 8 | 12 | 14 | 16 | 18 | 22 |
|---|---|---|---|---|---|---|---|---|---|
| out (V) | 2.695 | 2.562 | 1.636 | 0.582 | 0.410 | 0.417 | 0.487 | 0.377 | 0.310 |
| fold_n_right (V) | 2.790 | 2.784 | 2.317 | 2.018 | 2.364 | 2.607 | 2.830 | 2.836 | 2.845 |
| fold_p_right (V) | 0.266 | 1.006 | 1.119 | 0.654 | 0.426 | 0.305 | 0.303 | 0.233 | 0.235 |
| gate_p (V) | 1.873 | 1.930 | 1.732 | 1.634 | 1.626 | 1.628 | 1.789 | 1.950 | 1.956 |
| gate_n (V) | 0.875 | 1.107 | 1.382 | 1.308 | 1.283 | 1.251 | 1.176 | 1.126 | 1.094 |

- At rest the folding nodes sit 0.2 V from the rails (fold_n near 2.79 V, fold_p near 0.26 V), so the
  top and bottom mirrors work at the edge of saturation at this corner.
- During the change fold_n_right falls by 0.8 V and comes back only between 12 and 16 ns. The output's
  rise of 80 mV falls in the same interval.
- gate_p falls by 0.25 V while the output falls, so the output PMOS conducts more while it should turn
  off, and it is released only when fold_n_right has recovered.

The core's block step bench (core_step, a 2.32 V step from an ideal source) settled in 13.4 ns at
slow_cold, so the case needs the port's own sequence as well: the full 2.4 V change from +FS, the bus
charge sharing and the release of hold.

## Cause, found with a scratch step bench

A scratch copy of core_step.sp with the port's read sequence (two 4 pF cells behind 1.5 kOhm read
switches, a 0.5 pF bus reset to vmid for 2.5 ns, the select 0.3 ns later and hold released 0.5 ns
after that) reproduced the falling change at slow_cold, with 0.0 V probes on the mirrors:

- At -FS the P pair is active, and the top mirror feeds the right branch with only its current less
  the P pair's share: 203 uA at slow_cold, out of 372 uA in the bottom mirror.
- During the fall the output drops at about 0.8 V/ns, so the 0.67 pF Miller capacitor on fold_n_right
  draws about 0.53 mA from that node, more than the 203 uA. The top cascode turns off, fold_n_right
  falls to 2.33 V, and gate_p is no longer fed. gate_p falls to 1.52 V while gate_n stands at 1.34 to
  1.5 V, so both output devices conduct, the fall stalls between 5.5 and 7.5 ns, and the output then
  overshoots and recovers.

The headroom of the folding nodes was a second cause: at slow_cold the bottom mirror's drains sat at
0.35 V, in triode at the mirror's current.

## Fix

The mirrors carry more current, their replicas in the floating source bias at 1/39 instead of 1/26,
and the class-AB control replicas went from 1/8.75 to 1/15, so that the output keeps its quiescent
current. The cascode bias devices are narrower, for 0.15 to 0.2 V more headroom at each folding node,
and both mirrors are longer, which brought the offset back under 4 mV (core-offset.md). At mid-scale
(tt) the mirrors now carry 465 uA instead of 290 uA, and the core draws 0.24 mA more.

Attempts on the scratch step bench at slow_cold, error of the falling change 12 ns and 16 ns after the
slot starts (the select comes 2.8 ns after it), the worst margin of core_loop.sp at the fast corner,
and the port where it was run (`signoff sim`, slot_fast at slow_cold):

| attempt | step error at 12 / 16 ns (mV) | margin, fast (deg) | port |
|---|---|---|---|
| third core iteration | 98 / 13 | 60.6 | 1.687% |
| falling booster 1 um wide instead of 8 um | 115 / 16 | | |
| 0.15 V more cascode headroom alone | 90 / 16 | | |
| mirror replicas at 1/39 (mirrors 1.5 times) | 70 / 6.8 | 58.7 | |
| and class-AB control replicas at 1/15 | 70 / 6.8 | 60.6 | 0.422%, offset 5.32 mV |
| replicas at 1/52 and 1/20 (mirrors 1.9 times) | 59 / 4.9 | 59.5 | |
| 1/39 and 1/15 with headroom and longer mirrors (kept) | 66 / 8.8 | 56.0 | 0.464%, offset 3.93 mV |

The kept core meets the 0.5% row at slow_cold by 0.036%. Its rising change reads -0.116%. The
whole-port decks run at reltol 1e-3, whose effect at tt was 0.002% (benches-cpu-time.md), so the margin
is small but larger than that.
