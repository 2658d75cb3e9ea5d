# Storage array

## Design

Each sample is held on a 4 pF cap_cmim (51.6 um square) with its bottom plate on vss, so the plate's capacitance to substrate carries no signal. A CMOS write switch connects the cell to its input while track is asserted, and a CMOS read switch connects it to the common bus while its select is asserted. Both switches use L = 0.6 um (NMOS) and 0.5 um (PMOS) because their gates swing rail to rail.

| device | size | reason |
|---|---|---|
| Cs | 51.6 x 51.6 um cap_cmim | 4.0 pF |
| write switch | 4/0.6 um N, 8/0.5 um P | 955 Ohm at mid-scale, 6 ns track time constant with 500 Ohm |
| write dummies | 2/0.6 um N, 4/0.5 um P | half of the switch, because the switch opens into a 500 Ohm source |
| read switch | 5/0.6 um N, 10/0.5 um P, drain finger on the bus | 785 Ohm at mid-scale, 5.1 fF on the bus when off |
| read dummies | 5/0.6 um N, 10/0.5 um P | full size, because the switch takes its whole channel when it closes |
| reset switch | 12/0.6 um N, 24/0.5 um P | 457 Ohm worst over vmid +- 1.16 V |
| Cres | 163.3 um square cap_cmim | 40 pF |
| damping resistor | rppd 20/0.58 um | 11 Ohm, damping ratio 0.8 with the 2 nH bond wire |

Every dummy sits on the cell side. A dummy on the bus side would be on in the 31 idle cells during every read, and its channel would make the bus capacitance depend on the signal.

The array places 32 cells in two rows of 16 on either side of the bus. Each cell has its own select shifter next to it. One shifter drives the reset switch and a stronger variant (level_shifter_strong) drives the 32 write switches. The reset switch returns the bus to vref, which holds the reservoir Cres and connects to the vmid pad through the damping resistor. vref also feeds the driver core's vmid pin.

Wire loads are estimates until layout: 100 fF of bus spread over the 16 columns, 100 fF on each track line, 5 fF on each reset line and 3 fF on each select line. The cell node carries a 10 fF estimate for the top plate's fringe and via stack.

## Ports

| subcircuit | ports in order |
|---|---|
| storage_cell | in bus sel sel_b track track_b vdd vss |
| storage_array | in0 ... in31 bus vmid vref sel_l0 ... sel_l31 reset_l track_l vdd vdd_logic vss |

sel, track and their complements are vdd-level gate drives. The *_l inputs of the array are 1.2 V logic from the sequencer, and bus_reset high connects the bus to vref.

## Bus capacitance and gain

The gain is measured in storage_array as the ratio of the bus step to the held-cell step between a -1.3 V and a +1.3 V sample. The cell capacitance is measured by AC at an idle cell node with the write switch closed. Cb then follows from G = Cs/(Cs+Cb) and counts everything on the bus during a read, including the closed read switch's channel. The core's in+ gate is not part of this bench.

| corner | Cs (pF) | G | Cb of the array (pF) |
|---|---|---|---|
| tt | 4.096 | 0.9367 | 0.277 |
| slow | 4.492 | 0.9408 | 0.283 |
| fast | 3.701 | 0.9314 | 0.272 |
| slow_cold | 4.491 | 0.9413 | 0.280 |
| sf, -40 C, 3.6 V | 4.497 | 0.9426 | 0.274 |
| fs, 125 C, 3.0 V | 4.494 | 0.9412 | 0.281 |
| ff, 125 C, 3.0 V | 3.697 | 0.9300 | 0.279 |

The array's share stays under the 0.33 pF allowance at every corner, which leaves 0.05 pF or more for the core under the 0.5 pF total. The bus deviates from its endpoint line by at most 0.023% of full scale (input-referred) over five levels.

## Switch resistance

From storage_ron, with 10 mV across the closed switch:

| corner | read, 0.2 V | read, mid | read, vdd - 0.2 V | read, worst in range | write, mid |
|---|---|---|---|---|---|
| tt | 406 | 785 | 632 | 1058 | 955 |
| slow | 669 | 1521 | 1000 | 1726 | 1874 |
| fast | 273 | 440 | 429 | 682 | 528 |
| slow_cold | 347 | 925 | 740 | 1432 | 1057 |
| sf, -40 C, 3.6 V | 308 | 520 | 466 | 783 | 618 |
| fs, 125 C, 3.0 V | 599 | 1248 | 900 | 1474 | 1542 |

All values are in Ohm. The read switch meets 1 kOhm at mid-scale at tt and the fast and cold corners, but not at slow (1.52 kOhm) or fs. Its charge-sharing time constant with Cb at slow is about 0.4 ns. Widening it to 1 kOhm at slow would add about 2.6 fF to every off cell, about 80 fF on the bus.

## Charge injection

storage_cell steps each switch with the bus left light (its own junctions and a 1 GOhm bias), so the cell step is the input-referred error. Values are in mV at 0.2 V, mid and vdd - 0.2 V.

| corner | write opens | read closes | read opens |
|---|---|---|---|
| tt | -0.63, +0.55, +1.52 | 0.00, 0.00, 0.00 | +0.67, +1.39, -0.13 |
| slow | -0.28, +0.31, +0.90 | +0.07, +0.04, +0.01 | +0.52, +1.14, -0.05 |
| fast | -1.20, +0.93, +2.45 | +0.02, 0.00, 0.00 | +0.77, +1.67, -0.22 |
| sf, -40 C, 3.6 V | -0.78, +0.73, +1.90 | 0.00, 0.00, 0.00 | +0.71, +1.34, -0.17 |
| fs, 125 C, 3.0 V | -0.37, +0.34, +0.97 | +0.07, +0.04, +0.01 | +0.45, +1.17, -0.05 |

The write injection is nearly linear in the level, so it mostly changes the gain. Its bow (mid minus the mean of the ends) is 0.31 mV or less, against 2.6 mV for the injection share of the linearity budget. With the real track driver in storage_array the bow is 0.05 to 0.31 mV. The full-size read dummies cancel the read switch's closing charge to within 0.07 mV. The opening charge lands after the read and does not reach the output.

## Reset, reservoir and residue

storage_array reads +1.3 V, -1.3 V and mid-scale samples in turn, with a 1.5 ns reset pulse at the switch (1.45 to 1.65 ns over the corners). The bus is probed between the reset and the next select and compared with the value after a mid-scale sample. The output figure is the bus residue times Cb/(Cs+Cb).

| corner | after +1.3 V (mV on bus) | after -1.3 V (mV on bus) | at the output (uV) |
|---|---|---|---|
| tt | +0.21 | -0.82 | +13, -52 |
| slow | +4.14 | -7.27 | +245, -431 |
| fast | -0.75 | +0.68 | -51, +46 |
| slow_cold | +1.35 | -2.17 | +79, -128 |
| sf, -40 C, 3.6 V | +0.75 | -1.44 | +43, -83 |
| fs, 125 C, 3.0 V | +1.88 | -3.71 | +110, -218 |
| ff, 125 C, 3.0 V | 0.00 | -0.79 | 0, -55 |

The limit is 0.15 mV at the output. It is met at tt, fast, slow_cold and at the sf and ff crossings. At slow and at fs the 1.5 ns pulse is too short for vref to recover from the charge of cell k-1, which is still connected while its select turns off. At the slow corner the sequencer's pulse is about 3.5 ns, and with that width the slow residue is below 0.01 mV on the bus. A 1.5 ns pulse with slow devices is therefore a pessimistic combination, but fs at 125 C has fast sequencer cells and slow switches, so it stays open.

The reset switch leaves a fixed step of -23 to -48 mV on the bus when it opens. The PMOS gate drive leads the NMOS one by 0.1 to 0.25 ns, so the NMOS turns off last and its channel charge stays on the bus. The step does not depend on the sample, and it moves the output by about 2 to 3 mV.

## Held-sample leakage

storage_leak holds a sample at 0.2 V with the input and the bus at vdd - 0.2 V, and the reverse, for 1 us. The drift is 0.11 mV at ff, 125 C, 3.0 V and 0.06 mV at slow.

## Runs

| deck | what it runs | CPU at one corner |
|---|---|---|
| storage_array | array, 9 slots of 28.1 ns | 49 to 92 s |
| storage_cell | three cells with their shifters, 240 ns | 5 to 7 s |
| storage_ron | DC sweep of both switches | 0.3 s |
| storage_leak | two held cells, 1 us | 0.7 to 2.2 s |
