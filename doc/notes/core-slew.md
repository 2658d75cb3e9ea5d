# Rising slew short of the target

In a tt run of core_step.sp the fast-mode output of the first cut fell at 249 V/us but rose at only 153 V/us (143 V/us at the slow corner), against 200 V/us.

During the rising step only the P pair conducts at first. Its devices carry 190 to 206 uA of the 237 uA tail, because the rest charges the common-source node, which carries the n-wells of the pair and of the switch. The top mirror's output node is driven to vdd by the Miller current, so the top mirror leaves saturation and the top half of the Miller capacitance takes less than its share.

The Miller capacitors went to 0.6 pF each for the phase margin, which alone lowered the rising slew to 132 V/us at the slow corner. We then raised the tail to 34 times ib1 (340 uA fast) and narrowed the pairs to 23/0.7 um (PMOS) and 20/1.4 um (NMOS), so the overdrive rises and the crossover stays where it was. The rising slew is now 195 V/us at tt, 178 V/us at the slow corner and 169 V/us at slow_cold in fast mode, and the falling slew 396 to 569 V/us.

The rising slew is still short of 200 V/us at the slow corners, and the fast-mode step settles to 0.5% in 19.7 ns at the slow corner against 17.5 ns. The floating current (about 130 uA) is now a third of the tail rather than half, which was not checked for cascodes leaving saturation during the step. A slew boost in the input stage is the next step.
