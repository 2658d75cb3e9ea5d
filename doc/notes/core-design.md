# Driver core

The core is a unity-gain follower after the compact rail-to-rail amplifier of Hogervorst, Huijsing and others (A Compact Power-Efficient 3 V CMOS Rail-to-Rail Input/Output Operational Amplifier for VLSI Cell Libraries, IEEE JSSC, 1994). Complementary sg13_hv pairs fold into a summing circuit of two cascoded mirrors joined by a floating current source. The output side of the summing circuit drives the gates of a common-source PMOS and NMOS through the floating class-AB control pair, and two cap_cmim Miller capacitors return from out to the cascode sources.

## Blocks and ports

| subcircuit | ports, in order |
|---|---|
| input_stage | inp inn fold_n_left fold_n_right fold_p_left fold_p_right ib bias_on bias_off vdd vss |
| summing_stage | fold_n_left fold_n_right fold_p_left fold_p_right gate_p gate_n ib_float ib_cascode vdd vss |
| output_stage | gate_p gate_n comp_n comp_p out ib bias_on bias_off vdd vss |
| driver_core | inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd vss |

driver_core feeds ib1 to the input stage, ib2 to the floating source bias, ib3 to the class-AB bias and ib4 to the cascode bias. comp_n and comp_p are the top and bottom cascode sources on the output side (fold_n_right, fold_p_right). Each ib pin ends in a PMOS diode and sits near vdd - 0.93 V at 10 uA. bias_on and bias_off come from the off-state detector in the output stage and enable the slew boosters in the input stage.

The in+ devices sit on the output side of both mirrors, so in+ rising pulls both output gates down. in- is switched by two equal TGs (NMOS 16/0.6 um, PMOS 40/0.5 um): to out while hold is low, to vmid while hold is high.

## Slew boost

Two small devices have their gates on in+ and their sources on in-, which follows out through the feedback TG. The NMOS conducts when in+ is a threshold above in- and pulls current out of fold_n_right, the PMOS conducts when in+ is a threshold below in- and pushes current into fold_p_right. Each adds to the pair current in the direction of the step while the step is large, and both are off at balance, so they change neither the loop gain nor the offset. The NMOS peaks at 0.94 mA at the slow corner and 1.7 mA at the fast corner. The PMOS is kept small because the top mirror must follow the Miller current in a falling step (see core-slew.md). A series switch on each, driven by bias_on or bias_off, opens the path while the bias is off (see core-off-state.md).

## Currents (fast mode, tt, output at vmid)

| branch | current |
|---|---|
| P tail, 34x ib1 | 336 uA |
| floating source | 204 uA |
| top and bottom mirror, each side | 288 uA |
| output quiescent current | 1.36 mA |
| off-state detector | 9 uA |
| core supply | 2.40 mA fast, 1.28 mA slow |
| core supply, bias removed | 33 nA (0.76 uA at the slow corner) |

The current switch is a PMOS with 2.4 times the W/L of a pair device, whose gate sits on 0.52 of vdd from an rppd divider. The divider's header PMOS shares the ib1 pin diode's gate, so it is off without bias. vmid is not used as the reference, because the loop bench drives the vmid port with the loop signal.

The output gates are pulled to their off rails (gate_p to vdd, gate_n to vss) until the class-AB bias flows. A 4x copy of the ib3 pin diode pulls bias_on to vdd against about 360 kOhm of rppd, and one inverter makes bias_off for the NMOS pull-off. In slow mode bias_on sits 43 mV below vdd at tt.

## Loop gain bench

benches/blocks/core_loop.sp holds the core in hold, so in- is connected to the vmid port through the hold TG, which has the size of the feedback TG and sees the same level. A 1 kH inductor closes the loop from out to the vmid port at DC, and a 1 F capacitor injects the AC signal there, so the loop gain is -v(out)/v(vmid). The load is 5 pF and 2 kOhm to a board mid-supply plus 0.3 pF of pad. The bus is 1 kOhm and 4.5 pF. The bench prints crossover, phase margin, gain margin and the input gm (loop gain at 10 MHz times 2 pi 10 MHz times 1.1 pF) for three levels in both modes. It then scans vmid - 0.3 V to vmid + 0.3 V in 0.1 V steps in both modes and prints the lowest margin and its level, because the pair handover puts the worst point between the three levels.

## Results

Loop gain, core_loop.sp, output at vmid - 1.16 V, vmid, vmid + 1.16 V. The last column is the lowest margin of the scan around vmid, both modes.

| corner | mode | crossover (MHz) | phase margin (deg) | gain margin (dB) | scan minimum (deg) |
|---|---|---|---|---|---|
| tt | fast | 72 / 95 / 65 | 79.9 / 62.9 / 68.6 | 15.8 / 13.4 / 15.1 | 62.1 at +0.1 V |
| tt | slow | 50 / 65 / 46 | 81.6 / 65.1 / 70.4 | 16.6 / 14.3 / 15.4 | |
| slow | fast | 49 / 69 / 41 | 77.9 / 64.5 / 71.6 | 17.9 / 14.3 / 17.2 | 64.1 at +0.1 V |
| slow | slow | 36 / 48 / 30 | 80.2 / 66.9 / 73.2 | 18.5 / 15.6 / 17.4 | |
| fast | fast | 95 / 124 / 89 | 80.3 / 60.6 / 65.2 | 14.2 / 11.9 / 13.3 | 59.5 at +0.1 V |
| fast | slow | 65 / 83 / 61 | 81.5 / 62.8 / 67.0 | 15.4 / 12.9 / 13.7 | |
| slow_cold | fast | 71 / 96 / 64 | 81.9 / 64.5 / 69.0 | 15.9 / 12.9 / 14.7 | 63.0 at +0.2 V |
| slow_cold | slow | 49 / 65 / 45 | 83.3 / 66.8 / 70.9 | 17.4 / 14.2 / 15.0 | |

Steps from vmid - 1.16 V to vmid + 1.16 V and back after a 2.5 ns core hold, core_step.sp. Settling is taken against the output at the end of each window (11.6 mV for 0.5%, 2.3 mV for 0.1%), from the start of the 0.5 ns input ramp.

| corner | mode | slew up / down (V/us) | 0.5% up / down (ns) | 0.1% up / down (ns) | move in hold (mV) |
|---|---|---|---|---|---|
| tt | fast | 491 / 349 | 9.2 / 12.2 | 12.8 / 14.5 | -43 / +58 |
| tt | slow | 274 / 424 | 13.5 / 19.6 | 32.3 / 31.1 | +1 / +22 |
| slow | fast | 295 / 332 | 14.2 / 15.2 | 16.3 / 18.7 | -27 / +25 |
| slow | slow | 225 / 358 | 22.1 / 23.1 | 32.6 / 27.8 | +2 / +15 |
| fast | fast | 685 / 1088 | 9.3 / 10.6 | 17.7 / 18.1 | -59 / +82 |
| fast | slow | 301 / 459 | 16.6 / 17.9 | 29.2 / 31.2 | -5 / +29 |
| slow_cold | fast | 346 / 292 | 11.0 / 13.4 | 13.2 / 21.6 | -37 / +54 |
| slow_cold | slow | 233 / 298 | 18.6 / 22.8 | 29.7 / 37.3 | +6 / +20 |

Operating point and DC figures at tt, core_op.sp:

| figure | low / mid / high |
|---|---|
| systematic offset, fast (mV) | -0.53 / -0.28 / -0.47 |
| systematic offset, slow (mV) | -0.18 / -0.22 / -0.52 |
| output NMOS current, fast (mA) | 1.81 / 1.36 / 0.90 |
| vdd current, fast (mA) | 2.14 / 2.40 / 2.75 |
| vdd current, slow (mA) | 1.15 / 1.28 / 1.62 |

The vdd current at the high level includes the 0.58 mA of load current. The input capacitance printed by the bench comes out negative (-54 / -105 / -73 fF at tt), which was not investigated further.

The offset sigma from 30 mismatch runs at tt is 3.5 mV (see core-offset.md).

CPU time at one corner: core_loop.sp 2.9 to 4.2 s, core_step.sp 1.8 to 2.9 s, core_op.sp 4.2 to 7.0 s.

## Open items

- The crossover at the slow corner is 41 MHz at the high level in fast mode, against 120 MHz (see core-phase-margin.md).
- The offset sigma is 3.5 mV, above the 2.5 mV target and below the specification's 4 mV.
- Rising steps carry a slow component of about 2.4 mV that settles over some 20 ns at every corner, so the 0.1% figures lag the 0.5% ones. It is not the switch reference, since a four times larger reference capacitor left it unchanged.
- The whole read path needs a .nodeset of hold and hold_b to find its operating point when the hold pins come from the level shifter (core-operating-point.md).
- The block benches take their corner from a fixed include of /tmp/arkod_corners/tt.inc, to be swapped for the sign-off header.
