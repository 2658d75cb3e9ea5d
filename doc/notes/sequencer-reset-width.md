# Sequencer: reset pulse width across corners

## Symptom

The first slot timer (five dlygate4sd3_1, one sd2_1 and one sd1_1 up to the end of the reset pulse, with the pulse started from the clock gate's output) gave a bus_reset width of 1.41 ns at the fast corner and 3.26 ns at the slow corner in sequencer_timing. The fast corner was below the 1.5 ns minimum, and the select edge at the slow corner was already at 4.55 ns of its 4.6 ns.

## Cause

The width spreads by 2.31 times from fast to slow in the kit's SPICE cells (dlygate4sd3_1 2.30, sd2_1 2.35, sd1_1 2.45, inverters 2.4). The window from 1.5 ns to 3.5 ns allows 2.33 times, so the width has almost no room at either end. Lengthening the chain alone would also have pushed the select edge at the slow corner past 4.6 ns.

## Fix

The pulses and the select gate now start from clk through a nand3 with a latched copy of the slot enable, instead of from the clock gate's output. This moved the bus_reset edge from 0.47 ns to about 0.2 ns at the slow corner. The time won went into one more sd1_1 in the pulse, and the gap chain after the core_hold release was cut from sd2_1 and sd1_1 to two sd1_1. In sequencer_timing the width is now 1.502 ns at fast and 3.505 ns at slow, and the select edge at slow is 4.47 ns.

No choice of the three delay cells gives both limits with margin, and the slow corner still ends 5 ps above 3.5 ns. The gap from bus_reset to select is 0.31 ns at the fast corner and 0.48 ns at tt, under the 0.5 ns that we wanted to keep for shifter skew.
