# Driver core

The core is a unity-gain follower after the compact rail-to-rail amplifier of Hogervorst, Huijsing and others (A Compact Power-Efficient 3 V CMOS Rail-to-Rail Input/Output Operational Amplifier for VLSI Cell Libraries, IEEE JSSC, 1994). Complementary sg13_hv pairs fold into a summing circuit of two cascoded mirrors joined by a floating current source. The output side of the summing circuit drives the gates of a common-source PMOS and NMOS through the floating class-AB control pair, and two cap_cmim Miller capacitors return from out to the cascode sources.

## Blocks and ports

| subcircuit | ports, in order |
|---|---|
| input_stage | inp inn fold_n_left fold_n_right fold_p_left fold_p_right ib vdd vss |
| summing_stage | fold_n_left fold_n_right fold_p_left fold_p_right gate_p gate_n ib_float ib_cascode vdd vss |
| output_stage | gate_p gate_n comp_n comp_p out ib vdd vss |
| driver_core | inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd vss |

driver_core feeds ib1 to the input stage, ib2 to the floating source bias, ib3 to the class-AB bias and ib4 to the cascode bias. comp_n and comp_p are the top and bottom cascode sources on the output side (fold_n_right, fold_p_right). Each ib pin ends in a PMOS diode and sits near vdd - 0.93 V at 10 uA.

The in+ devices sit on the output side of both mirrors, so in+ rising pulls both output gates down. in- is switched by two equal TGs (NMOS 16/0.6 um, PMOS 40/0.5 um): to out while hold is low, to vmid while hold is high.

## Currents (fast mode, tt, output at vmid)

| branch | current |
|---|---|
| P tail, 34x ib1 | 340 uA |
| output quiescent current | 1.21 mA |
| off-state detector | 9 uA |
| core supply | 1.98 mA fast, 1.05 mA slow |
| core supply, bias removed | 14 nA (0.36 uA at the slow corner) |

The current switch is a copy of a P pair device whose gate sits on vdd/2 from an rppd divider. The divider's header PMOS shares the ib1 pin diode's gate, so it is off without bias. vmid is not used as the reference, because the loop bench drives the vmid port with the loop signal.

The output gates are pulled to their off rails (gate_p to vdd, gate_n to vss) until the class-AB bias flows. A 4x copy of the ib3 pin diode pulls bias_on to vdd against about 360 kOhm of rppd, and one inverter makes bias_off for the NMOS pull-off. In slow mode bias_on sits 43 mV below vdd at tt.

## Loop gain bench

benches/blocks/core_loop.sp holds the core in hold, so in- is connected to the vmid port through the hold TG, which has the size of the feedback TG and sees the same level. A 1 kH inductor closes the loop from out to the vmid port at DC, and a 1 F capacitor injects the AC signal there, so the loop gain is -v(out)/v(vmid). The load is 5 pF and 2 kOhm to a board mid-supply plus 0.3 pF of pad. The bus is 1 kOhm and 4.5 pF. The bench prints crossover, phase margin, gain margin and the input gm (loop gain at 10 MHz times 2 pi 10 MHz times 1.1 pF) for three levels in both modes.

## Results

Loop gain, core_loop.sp, output at vmid - 1.16 V, vmid, vmid + 1.16 V:

| corner | mode | crossover (MHz) | phase margin (deg) | gain margin (dB) |
|---|---|---|---|---|
| tt | fast | 71 / 106 / 78 | 80.8 / 64.3 / 67.8 | 12.6 / 9.1 / 11.4 |
| tt | slow | 50 / 72 / 55 | 83.0 / 66.2 / 70.6 | 12.5 / 9.5 / 11.1 |
| slow | fast | 48 / 77 / 43 | 78.9 / 66.3 / 73.0 | 15.3 / 10.4 / 15.0 |
| slow | slow | 35 / 52 / 37 | 81.4 / 68.5 / 73.6 | 14.8 / 10.8 / 13.4 |
| fast | fast | 95 / 140 / 106 | 81.2 / 61.1 / 63.1 | 10.9 / 7.6 / 9.7 |
| fast | slow | 65 / 94 / 73 | 82.9 / 63.3 / 66.4 | 11.4 / 8.2 / 9.8 |
| slow_cold | fast | 70 / 107 / 68 | 82.9 / 65.7 / 69.7 | 12.7 / 8.6 / 12.2 |
| slow_cold | slow | 49 / 73 / 53 | 84.5 / 67.7 / 71.0 | 13.1 / 9.2 / 10.8 |

Steps from vmid - 1.16 V to vmid + 1.16 V and back after a 2.5 ns core hold, core_step.sp. Settling is taken against the output at the end of each window (11.6 mV for 0.5%, 2.3 mV for 0.1%), from the start of the 0.5 ns input ramp.

| corner | mode | slew up / down (V/us) | 0.5% up / down (ns) | 0.1% up / down (ns) | move in hold (mV) |
|---|---|---|---|---|---|
| tt | fast | 195 / 490 | 14.6 / 15.0 | 19.2 / 18.1 | -57 / +98 |
| tt | slow | 90 / 117 | 28.6 / 25.9 | 30.0 / 34.7 | -2 / +46 |
| slow | fast | 178 / 428 | 19.7 / 19.2 | 22.6 / 22.8 | -37 / +45 |
| slow | slow | 86 / 112 | 33.2 / 30.1 | 36.1 / 38.6 | -1 / +31 |
| fast | fast | 210 / 569 | 12.4 / 15.5 | 16.9 / 20.0 | -70 / +124 |
| fast | slow | 96 / 124 | 25.4 / 28.5 | 30.4 / 31.6 | -6 / +53 |
| slow_cold | fast | 169 / 396 | 17.2 / 17.4 | 18.3 / 28.5 | -50 / +74 |
| slow_cold | slow | 80 / 91 | 31.7 / 33.0 | 32.9 / 48.6 | +5 / +38 |

Operating point and DC figures at tt, core_op.sp:

| figure | low / mid / high |
|---|---|
| systematic offset, fast (mV) | -0.75 / -0.23 / -0.08 |
| systematic offset, slow (mV) | -0.40 / -0.18 / -0.18 |
| output NMOS current, fast (mA) | 1.56 / 1.21 / 0.72 |
| vdd current, fast (mA) | 1.68 / 1.98 / 2.33 |
| vdd current, slow (mA) | 0.90 / 1.05 / 1.43 |

The vdd current at the high level includes the 0.58 mA of load current. The input capacitance printed by the bench comes out negative (-43 / -77 / -61 fF at tt), which was not investigated further.

In the whole port with the bias generator and the hold pins tied by sources (tt, 3.3 V), the ib pins sit at 2.37 V, each carries 10.0 uA, the output NMOS carries 1.22 mA and the port draws 1.99 mA from vdd.

Offset sigma was not simulated. The pairs are now 23/0.7 um (PMOS) and 20/1.4 um (NMOS), about 1.1 mV and 1.3 mV sigma, so the hand estimate rises to about 2.1 mV at mid-scale and 2.7 mV at the extremes with the mirrors' 1.4 to 2.1 mV and 1 mV for the switches, above the 2.5 mV target and below the specification's 4 mV.

CPU time at one corner: core_loop.sp 1.9 to 2.2 s, core_step.sp 1.9 to 3.3 s, core_op.sp 4.3 to 5.6 s.

## Open items

- The crossover at the slow corner reaches 43 MHz at the lowest-gm level against 120 MHz (see core-phase-margin.md).
- The rising slew is 178 V/us at the slow corner and 169 V/us at slow_cold in fast mode, against 200 V/us.
- At the slow corner the fast-mode steps settle to 0.5% at 19.7 ns (up) and 19.2 ns (down), against 17.5 ns. Slow mode settles within 35 ns at tt and slow.
- The whole read path needs a .nodeset of hold and hold_b to find its operating point when the hold pins come from the level shifter (core-operating-point.md).
- The block benches take their corner from a fixed include of /tmp/arkod_corners/tt.inc, to be swapped for the sign-off header.
