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

Not found yet. At slow_cold the output comes within 120 mV by 12 ns, then rises again by about 80 mV
between 12 and 16 ns before it settles, which no other corner shows. The -FS output sits at 0.29 V, so
the output NMOS and the bottom mirror work with the least headroom of any corner there, and the slew
boosters and the floating current source switch back as the error shrinks. The core's block step bench
(core_step, 2.32 V step from an ideal source) settled in 13.4 ns at slow_cold, so the port's own bus,
reset and hold sequence is part of the case.

## Next steps

- Save the core's inner nodes (gate_p, gate_n, the folding nodes, bias_on) in a slot_fast run at
  slow_cold and find what moves at 12 to 16 ns.
- Repeat the falling step in core_step from +FS to -FS with the hold pulse of the port (2.5 to 3.3 ns at
  slow_cold) and the bus charge sharing in place of the ideal source.

The row stays on the pending list with this figure.
