# Driver core, first cut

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
| P tail, 24x ib1 | 237 uA |
| current switch to the N tail at vmid | 80 uA |
| floating current source | 110 uA (122 to 131 uA at the extremes) |
| output quiescent current | 0.74 mA |
| core supply | 1.39 mA fast, 0.73 mA slow |

The current switch is a copy of a P pair device whose gate sits on vdd/2 from an rppd divider. The divider's header PMOS shares the ib1 pin diode's gate, so it is off without bias. vmid is not used as the reference, because the loop bench drives the vmid port with the loop signal.

## Loop gain bench

benches/blocks/core_loop.sp holds the core in hold, so in- is connected to the vmid port through the hold TG, which has the size of the feedback TG and sees the same level. A 1 kH inductor closes the loop from out to the vmid port at DC, and a 1 F capacitor injects the AC signal there, so the loop gain is -v(out)/v(vmid). The load is 5 pF and 2 kOhm to a board mid-supply plus 0.3 pF of pad. The bus is 1 kOhm and 4.5 pF. The bench prints crossover, phase margin, gain margin and the input gm (loop gain at 10 MHz times 2 pi 10 MHz times 1.1 pF) for three levels in both modes.

## Results

Loop gain, core_loop.sp, output at vmid - 1.16 V, vmid, vmid + 1.16 V:

| corner | mode | crossover (MHz) | phase margin (deg) | gain margin (dB) |
|---|---|---|---|---|
| tt | fast | 77 / 107 / 83 | 77.1 / 56.5 / 62.6 | 11.6 / 8.4 / 10.1 |
| tt | slow | 52 / 71 / 58 | 80.9 / 59.5 / 67.7 | 11.4 / 9.1 / 10.0 |
| slow | fast | 53 / 79 / 54 | 76.1 / 60.0 / 67.4 | 13.8 / 9.6 / 12.3 |
| slow | slow | 37 / 52 / 39 | 79.8 / 63.2 / 71.4 | 13.5 / 10.3 / 12.1 |
| fast | fast | 101 / 139 / 109 | 76.9 / 51.5 / 56.9 | 9.7 / 7.1 / 8.7 |
| fast | slow | 69 / 93 / 75 | 80.4 / 54.9 / 62.7 | 10.1 / 7.7 / 8.8 |
| slow_cold | fast | 77 / 109 / 80 | 80.1 / 57.4 / 63.4 | 11.0 / 7.9 / 9.9 |
| slow_cold | slow | 52 / 72 / 56 | 82.9 / 60.1 / 68.9 | 11.5 / 8.6 / 9.6 |

Steps from vmid - 1.16 V to vmid + 1.16 V and back after a 2.5 ns core hold, core_step.sp. Settling is taken against the output at the end of each window (11.6 mV for 0.5%, 2.3 mV for 0.1%), from the start of the 0.5 ns input ramp.

| corner | mode | slew up / down (V/us) | 0.5% up / down (ns) | 0.1% up / down (ns) | move in hold (mV) |
|---|---|---|---|---|---|
| tt | fast | 153 / 249 | 16.3 / 15.2 | 21.5 / 17.5 | -44 / +76 |
| tt | slow | 72 / 132 | 32.7 / 24.8 | 37.6 / 28.8 | +4 / +26 |
| slow | fast | 143 / 237 | 19.7 / 17.5 | 25.1 / 21.5 | -30 / +47 |
| slow | slow | 68 / 115 | 37.4 / 29.2 | 39.8 / 34.6 | +3 / +21 |

The output recovers from the hold without ringing. Operating point and DC figures at tt, core_op.sp:

| figure | low / mid / high |
|---|---|
| systematic offset, fast (mV) | -0.49 / -0.22 / -0.09 |
| systematic offset, slow (mV) | -0.26 / -0.19 / -0.22 |
| in+ capacitance at 1 MHz, fast (fF) | 59 / 105 / 86 |
| in- TG pole with the in- gates (GHz) | 6.1 / 2.5 / 3.5 |
| output NMOS current, fast (mA) | 1.12 / 0.74 / 0.42 |
| vdd current, fast (mA) | 1.14 / 1.39 / 1.86 |
| vdd current, slow (mA) | 0.60 / 0.73 / 1.21 |

The vdd current at the high level includes the 0.58 mA of load current. Every device is in saturation at mid-scale except the divider header (triode, by design) and the closed TGs. At the high level the top mirror sits at its edge (Vds 0.35 V, Vdsat 0.35 V).

Offset sigma was not simulated. From the operating-point gm values and the kit's mismatch coefficients it is estimated at 1.9 mV at mid-scale, 2.3 mV at the high level and 2.5 mV at the low level, with 1 mV added for the switches. The mirrors give 1.4 to 2.1 mV of it, above their 1.5 mV share at the extremes.

CPU time at one corner: core_loop.sp 1.2 to 1.5 s, core_step.sp 1.9 to 2.5 s, core_op.sp 2.3 s.

## Open items

- The crossover at the slow corner reaches 53 MHz at the lowest-gm level against 120 MHz, and the phase margin falls to 51.5 deg at the fast corner (mid-scale, fast mode), below the 60 deg target and the specification's 55 deg.
- The rising slew is 143 to 153 V/us in fast mode against 200 V/us.
- At the slow corner the rising step settles to 0.5% at 19.7 ns (fast mode) and 37.4 ns (slow mode), against 17.5 ns and 35 ns.
- The core has no defined off state: with the bias removed the output gates float.
- The block benches take their corner from a fixed include of /tmp/arkod_corners/tt.inc, to be swapped for the sign-off header.
