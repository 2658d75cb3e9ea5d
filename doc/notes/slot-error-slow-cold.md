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

## Next steps

- Give the folding nodes more headroom at slow_cold (cascode bias that tracks the mirror, or a lower
  mirror Vov), and check that the N folding branch no longer leaves saturation during the change.
- Repeat the falling step in core_step from +FS to -FS with the hold pulse of the port (2.5 to 3.3 ns at
  slow_cold) and the bus charge sharing in place of the ideal source.

The row stays on the pending list with this figure.
