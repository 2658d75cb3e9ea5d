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
