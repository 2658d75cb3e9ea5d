# Rising slew short of the target

In a tt run of core_step.sp the fast-mode output of the first cut fell at 249 V/us but rose at only 153 V/us (143 V/us at the slow corner), against 200 V/us.

During the rising step only the P pair conducts at first. Its devices carry 190 to 206 uA of the 237 uA tail, because the rest charges the common-source node, which carries the n-wells of the pair and of the switch. The top mirror's output node is driven to vdd by the Miller current, so the top mirror leaves saturation and the top half of the Miller capacitance takes less than its share.

The Miller capacitors went to 0.6 pF each for the phase margin, which alone lowered the rising slew to 132 V/us at the slow corner. We then raised the tail to 34 times ib1 (340 uA fast) and narrowed the pairs to 23/0.7 um (PMOS) and 20/1.4 um (NMOS), so the overdrive rises and the crossover stays where it was. The rising slew is now 195 V/us at tt, 178 V/us at the slow corner and 169 V/us at slow_cold in fast mode, and the falling slew 396 to 569 V/us.

The rising slew is still short of 200 V/us at the slow corners, and the fast-mode step settles to 0.5% in 19.7 ns at the slow corner against 17.5 ns. The floating current (about 130 uA) is now a third of the tail rather than half, which was not checked for cascodes leaving saturation during the step. A slew boost in the input stage is the next step.

## Third iteration

At the slow corner the fast-mode step still settled to 0.5% in 19.7 ns (up) and 19.2 ns (down). Device currents from a transient of core_step.sp at the slow corner showed three causes.

- The switch, a copy of a pair device, needed 1.38 V of Vsg for the full tail, so at the top of the range it held tail_p at 2.88 V on a 3.0 V supply. The tail PMOS went into triode and gave 238 uA instead of 340 uA, both during the rising step and for the N pair at the final level.
- In a falling step the Miller current drawn from fold_n_right exceeded the top mirror current (the floating current alone, about 130 uA), so the top cascode turned off and gate_p floated near 1.6 V. The output PMOS then conducted 2.4 mA against the NMOS during the slew.
- After the slew, the remaining 0.3 to 0.5 V settle linearly with a time constant of 2.1 to 2.5 ns, the crossover of a single pair at the slow corner.

The fixes, each measured at the slow corner in fast mode (0.5% up / down), with the worst margin at the fast corner from core_loop.sp:

| change | settling (ns) | worst margin (deg) | supply, tt mid (mA) |
|---|---|---|---|
| second iteration | 19.7 / 19.2 | 61.1 | 1.98 |
| switch with three times the W/L of a pair device | 16.9 / 16.3 | 58.0 | |
| and floating current doubled, class-AB pair doubled | 16.6 / 15.8 | 57.0 | 2.22 |
| floating current 1.5x, output stage replicas 1/120 | 16.7 / 16.6 | 59.1 | 2.28 |
| and tail 40x, pairs at the same area | 15.3 / 16.2 | 58.5 | 2.40 |
| and slew boosters, NMOS 2 um, PMOS 4 um | 14.0 / 15.6 | 58.5 | 2.40 |
| boosters 6 um and 12 um | 12.6 / 15.7 | 58.5 | 2.40 |
| PMOS pair 26/0.62 um, boosters 6 and 6 um, Miller 0.6 pF | 13.0 / 13.5 | 56.6 | 2.40 |
| the same with 0.675 pF | 15.4 / 15.2 | 61.3 | 2.40 |
| tail back to 34x, floating current 1.75x, 0.615 pF | 13.7 / 14.2 | 60.0 | 2.31 |
| replicas 1/122, 0.63 pF | 14.3 / 14.6 | 61.2 | 2.36 |
| booster enable switches, 0.64 pF, PMOS booster 8 um | 14.7 / 14.5 | 61.4 | 2.36 |
| top mirror L 0.8 um, 0.67 pF, replicas 1/125 (kept) | 14.2 / 15.2 | 60.6 | 2.40 |

With the large PMOS booster (12 um) the falling step fell at 750 V/us and starved the top mirror again, and the output came back up by 0.17 V before it settled, so the PMOS booster stays at 8 um. The floating current must exceed half the tail current plus what the PMOS booster adds, which is why it went to 1.75 times (204 uA at tt). The rising slew is now 295 V/us and the falling 332 V/us at the slow corner, 292 to 1088 V/us at the other corners. The falling step is now limited by the linear settling on the P pair at the low level (crossover 49 MHz).
