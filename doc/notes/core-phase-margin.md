# Phase margin of the first sizing

The first sizing had pairs at Vov near 0.3 V on a 200 uA tail, 0.8 pF of Miller capacitance and output devices of 250/0.5 um (PMOS) and 90/0.6 um (NMOS). In a tt run of core_loop.sp the fast-mode loop crossed at 182 MHz at mid-scale with 14.6 deg of phase margin and 1.8 dB of gain margin. The extremes had 32 deg.

We found two causes.

- The non-dominant poles form a lightly damped pair near 260 to 300 MHz, set by the output gm (about 10 mS) against 5.6 pF and by the large gate of the output PMOS. Halving the load capacitance in a scratch run added 15 to 30 deg.
- The signal of the N pair enters at the PMOS gate, whose node is three times slower than the NMOS gate. With the P pair alone at mid-scale the margin was 55.8 deg at 113 MHz, with the N pair alone 32.7 deg at 134 MHz.

The 1:1 current switch also lets the summed gm peak at mid-scale at about 1.4 times its value at the extremes, so mid-scale sets the margin. Wider class-AB devices and a floating source at twice the current each added only 1 to 2 deg. Raising Iq to 1.2 mA added 5 deg and was not kept.

The fix lowers the crossover. The pairs went to 28/1.4 um (NMOS) and 32/0.7 um (PMOS), the tail to 240 uA and the Miller capacitors to 0.55 pF each, which keeps the slew-to-crossover ratio while the gm falls. The cascodes were widened for gm, the top mirror was shortened to L 0.5 um, and the output PMOS went to 150 um. The tt margin is now 56.5 deg, and the crossover is 77 to 107 MHz in fast mode at tt, below the 120 MHz target at the slow corner.

The next step is gm control with 1:3 mirrors, which holds the gm flat in strong inversion, so that the lowest crossover can rise without raising the highest.

## Second iteration

In the first cut the margin fell to 51.5 deg at the fast corner (fast mode, mid-scale, core_loop.sp), because the crossover there was 139 MHz against about 300 MHz of output pole. We tried three changes, each measured at the fast corner.

| change | worst margin (deg) | crossover, fast mode low / mid (MHz) |
|---|---|---|
| first cut | 51.5 | 101 / 139 |
| Miller capacitors 0.55 to 0.65 pF each | 59.0 | 86 / 120 |
| class-AB replicas 1/90 to 1/112 (Iq 0.74 to 1.14 mA at tt) | 57.9 | 101 / 141 |
| replicas 1/112 and Miller capacitors 0.6 pF each | 61.4 | 93 / 130 |

Iq is steep in the replica ratio. At 1/150 it reached 2.0 mA at tt and gave 64 deg, too much current for the supply budget. We kept 1/112 and 0.6 pF, which hold 61.1 deg at the fast corner and 64 to 66 deg at the others, both modes and all three levels.

The 120 MHz crossover at the slow corner is not met (43 MHz at the high level in fast mode). With constant bias currents the crossover moves by 1.9 times from the slow to the fast corner (48 to 95 MHz at the low level), and the mid-scale gm peak of the 1:1 switch adds 1.4 times. A 120 MHz floor would then put the fast corner near 330 MHz, which needs non-dominant poles above 800 MHz against the 300 to 400 MHz that the output stage gives into 5.3 pF. The next steps are gm control with two switches and 1:3 mirrors, which removes the 1.4 times, and a bias whose gm tracks a resistor, which removes most of the corner spread.

## Third iteration

The loop bench now also scans vmid - 0.3 V to vmid + 0.3 V in 0.1 V steps. Run on the second-iteration core at the fast corner, the scan found 56.9 deg at vmid + 0.3 V in fast mode, where the three bench levels showed 61.1 deg or more. The lowest margin sits where the switch hands the tail to the N pair, because both the crossover and the N pair's share of the gm peak there.

We checked the two paths separately at the fast corner, mid-scale, with the switch reference forced to a rail in a scratch deck. The P pair alone crossed at 107 MHz with 72.6 deg, the N pair alone at 92 MHz with 67.9 deg, and both together at 137 MHz with 57.5 deg. The phase falls by about 1 deg for every 2 MHz between 110 and 160 MHz, so the margin is set by how far the summed crossover climbs toward the lightly damped output poles near 300 MHz. Added capacitance costs the most at gate_n (2.9 deg per 100 fF at mid-scale) and, on the N path, at gate_p (2.4 deg per 100 fF).

Attempts to raise the margin at a fixed crossover, each at the fast corner, mid-scale, against the variant it was tried on:

| change | margin before (deg) | margin after (deg) |
|---|---|---|
| Miller split 0.69 pF top, 0.51 pF bottom | 57.0 | 57.1 |
| Miller split 0.51 pF top, 0.69 pF bottom | 57.0 | 57.3 |
| top and bottom cascodes 1.5 times wider | 57.0 | 57.1 |
| switch reference at 0.55 instead of 0.52 of vdd | 57.0 | 58.0 |
| output stage replicas 1/112 to 1/130 (Iq 1.08 to 1.46 mA, +0.38 mA of supply) | 57.0 | 60.3 |
| output PMOS 110 um instead of 150 um, replica scaled | 51.9 | 51.8 |
| output NMOS 70 um instead of 90 um, replica unchanged | 60.2 | 60.5 |

Only the quiescent current and the Miller capacitance moved the margin. The kept design has replicas at 1/125 (1.36 mA at tt) and 0.67 pF per side, with 60.6 deg at the three levels and 59.5 deg at vmid + 0.1 V at the fast corner. The slow corner crosses at 41 to 69 MHz in fast mode, so the 120 MHz target is not met.

Gm control with two current switches and 1:3 mirrors needs both pairs fully on in the middle of the range, with the two switch transitions apart, or the two 1:3 loops feed each other. At the slow corner the N pair needs about 1.4 V of Vgs at full current with its body effect and 0.25 V for its tail, and the P pair about 1.3 V of Vsg and 0.3 V for its tail. That is 3.2 V against a 3.0 V supply, so no range is left in which both pairs are fully on. We did not build it. A bias whose gm tracks a resistor would remove most of the 1.9 times spread from the slow to the fast corner and is still the next step for the crossover.
