# Storage array: reservoir damping and reset residue

## Symptom

With the damping resistor at 14 Ohm (twice sqrt(L/C) for the 2 nH bond wire and 40 pF), the bus after a 1.5 ns reset in storage_array at tt was 1.39 mV above the mid-scale baseline after a +1.3 V sample and 2.56 mV below it after a -1.3 V sample.

## Cause

The reset pulls charge from the bus and, while select k-1 is still turning off, from cell k-1 as well. Together that is about 0.5 pC into Cres, a step of 9 mV on vref. A critically damped RLC returns only to about 1 mV within the 1.2 ns left before the reset switch opens, and the bus keeps that error.

## Fix

The resistor was lowered to 11 Ohm (rppd 20/0.58 um), a damping ratio of about 0.8. vref now undershoots by at most 0.2 mV and crosses back near the end of the pulse. The residue at tt fell to +0.21 and -0.82 mV on the bus, 13 and 52 uV at the output.
