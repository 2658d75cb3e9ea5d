# The driver core's layout

layout/driver_core.tcl draws the core in Magic from the kit's generators (sg13_hv_nmos, sg13_hv_pmos,
rppd, cap_cmim) and writes build/layout/driver_core.gds (`make layout`, 3 s). signoff/driver_core.toml
runs the kit's KLayout DRC, Magic's extraction with netgen's match, and core_loop on the extracted
netlist; signoff/arkod.toml simulates signoff's extraction in every port bench.

## Plan

Eight rows, each over a channel of Metal3 tracks, one track a net (plot: doc/driver_core_layout.png).
Each device has lanes beside it: the gate and bulk leave on the left, drain and source on the right,
each dropping on Metal4 to its track. A net found in more than one channel climbs a Metal5 riser at
the left edge. Metal2 carries each device's drain and source straps across its fingers.

| row | content | matching |
|---|---|---|
| 0 | input stage NMOS | N pair ABBA ABBA, dummies on vss at both ends; tail mirror beside it |
| 1 | input stage PMOS | P pair ABBA ABBA, dummies on its well at both ends |
| 2 | summing stage NMOS | bottom mirror L R L R, its replicas next; cascodes L R L R with their replica stacks; floating NMOS with its replica |
| 3 | summing stage PMOS | top mirror L R L R with its replica; cascodes LRRL LRRL with their bias stack; floating PMOS with its replica |
| 4 | output stage NMOS | class-AB control with its replica stack, the output replica beside the output device |
| 5 | output stage PMOS | the same |
| 6 | rppd | ten, ten and thirty straight segments in series |
| 7 | cap_cmim | the two Miller capacitors side by side, bottom plates on out |

Rows 0 and 1 with their channels sit inside a substrate ring of their own, tied to vss.

## Failures met while drawing, with cause and fix

1. **M2.b in the generator's own device.** With the generator's gate vias (viagate 100), a lone
   sg13_hv_nmos with nf 2 had six Metal2 spaces under 0.21 um between its gate pads and its drain and
   source strips. Fix: no generator vias at all; the script places its own Via1 on the strips at the
   heights of its two straps, and shortens the contacts (diffcov) so that the gate bar has room for a
   pad clear of the strips.
2. **No room for a via in a narrow device.** Below 1.9 um a finger's strip is 0.23 um tall between
   the gate bars and the ring. Fix: narrow devices have no ring of their own; their strips are widened
   outwards for a via and for Metal1's 0.09 um2, and the gate pad goes under the bar.
3. **LU.a: an untied n-well.** The two narrow PMOS (xbias_mirror_p, xstack_p_out) then had wells of
   their own with no tie, 20 um or more from any. Fix: each n-well is painted across to the well of
   the vdd device before it, whose ring ties it.
4. **Fingers 0.5 um narrow.** LVS read xtail as W = 238 um against 255. The script divided the total
   width by the finger count in Tcl's integer arithmetic (255/34 = 7). Fix: a double division; LVS
   now matches every device.
5. **A bent resistor is no device.** A snake of ten rppd segments from the generator extracted as no
   rppd at all. Fix: straight segments in one ring, joined by Metal2; the schematic gives the drawn
   length (divider 220 and 240 um, detector load 690 um, in place of 22, 24 and 69 um with nine
   bends: the divider's ratio moves from 0.521 to 0.522).
6. **No EXTBlock.** Magic writes rppd without layer 111/0, and the kit's LVS then finds no resistor.
   layout/extblock.py adds it over each body after Magic has written the GDS.
7. **Ports on the generator's labels.** A label on a subcell's metal is no port of the top cell. The
   top cell labels each port on its own track.
8. **cap_cmim sides.** The generator draws sides up to 30 um, so each Miller capacitor is 24.9 um
   square (620 um2, as the 20 by 31 um of the schematic before).

9. **Joined fingers that do not start.** Magic writes one transistor a finger: 418 in the core
   against 91 instances in its schematic. To save bench time, a netlist with each transistor's
   parallel fingers joined into one instance of ng fingers and summed junctions was tried in place of
   signoff's extraction (commit 94042e3). Its first version gave core_loop 61.0 deg at tt against 64.4
   deg on signoff's extraction, with equal devices, junctions and wiring capacitance net by net: the
   kit's model adds estimates of overlap and fringe capacitance unless an instance says pre_layout=0,
   as signoff's extraction does. With pre_layout=0 it gave 64.30 deg against 64.38. But in the sign-off
   run of that commit every whole-port transient stopped at 6e-14 s with "timestep too small" at
   power-up, where out and vmid start at mid-supply and vdd at zero. Joining the fingers of xout_p
   (25) or xhold_p (10) alone was enough to stop it; the same with ng 1 or 2 ran. Timed alone over the
   first 100 ns of slot_fast at tt, signoff's extraction took 127 s against 108 s for the schematic
   (3,852 and 3,870 Newton iterations), so the fingers cost about a fifth more, not the doubling that
   the stopped run of 9dedbb0 showed with the driver core's configuration and its faults running
   beside it. Fix: the benches simulate signoff's own extraction; the joined netlist is gone.
10. **The bench times of a run with other work beside it.** In the run of 9dedbb0 slot_fast took
   1,154 to 1,347 s a corner against 691 to 795 s on the schematic. Those runs shared the 8 cores
   with the driver core's configuration (five core_loop runs, then its faults), so they are no
   measure of the extracted core alone (item 9 is).
11. **A row met on the schematic.** core_loop first listed the bias generator and the level shifter
    as cells of the analog configuration, which then judged core_phase_margin "met on the schematic",
    a failure, since they have no layout. Fix: the configuration's one cell is the driver core, and
    benches/core_loop.sp includes its neighbours' schematics itself, with the loop-gain fixture that
    the port's stability bench uses.

12. **The DC operating point at -40 C.** On the extracted core the noise bench passed its 10-minute
    time-out at fast and slow_cold in the sign-off run of a901323; alone, at fast it took 608 s (174 uV)
    and at slow_cold 1,541 s (163 uV), against 62 and 187 s on the schematic. The stability bench,
    which also starts from a DC point, took 296 s at fast against 16 s. The cause was ngspice's plain
    Newton solve at the start of every operating point, whose first factorization orders the matrix
    badly at -40 C. Fix: both benches begin with gmin stepping (`noopiter` in the noise deck, `optran
    0 ...` in fixture/loop_gain.inc); noise then took 14.5 s at fast and 19 s at slow_cold, stability
    69 s at fast (doc/notes/static-benches-cpu.md).

13. **Joined fingers, tried again and not taken.** To cut the port benches' CPU time, the core was
    extracted by the project itself and its parallel fingers joined, in scripts that were run from a
    working tree and not committed, since the netlist is not in use.
    - The GDS was flattened with KLayout with the generators' labels dropped (kept, they join every
      net that carries the same text) and extracted by Magic with signoff's settings. The result
      equalled signoff's flat netlist in the run of `signoff sim signoff/arkod.toml slot_fast --corner
      tt` on commit 95d5747: the same 471 devices in the same order and the same 899 capacitors.
      netgen's match to the schematic gave the nets signoff's names.
    - Fingers with the same model, gate, bulk, length and finger width whose drain and source are the
      same two nets, either way round, were joined into one instance of m copies of the finger, with
      each side's junction areas and perimeters summed and divided by m. The input pairs with their
      dummies and the summing stage's mirrors and cascodes were kept one instance a finger. 418
      fingers became 255 transistors, and the 815 non-zero capacitors (2,494 fF) were kept.

    ngspice takes mismatch draws in the order of the expanded netlist, and the kit's sg13_hv subcircuit
    in its mismatch library holds 24 agauss calls, all evaluated whichever .if branch an instance takes,
    so each transistor takes 24 draws. Putting the kept devices first would give them other draws than
    in signoff's extraction, since they are spread over Magic's order. So the netlist keeps Magic's
    order, and where a finger is joined away a resistor from vss to vss (Rdraw, 1 Ohm, tc1 set to zero
    times the draws) takes its draws. Every kept finger, every rppd and cap_cmim, and every block after
    the core then draws as with signoff's extraction. On a DC follower of the core with the kit's MOS
    mismatch library and the first set of kept devices below, seed 3 moved out by 2.8 mV against
    signoff's extraction without the Rdraw lines and by 0.055 mV with them.

    The first set of kept devices, the pairs, dummies and mirrors alone, moved the offset samples by
    0.023, 0.19 and 0.11 mV. Over twelve seeds of that follower with all the kit's mismatch
    libraries, the output moved by 0.133 mV rms against signoff's extraction, 0.015 mV with the
    cascodes kept as well, 0.087 and 0.130 mV with only the top or the bottom cascodes kept, and 0.131
    to 0.133 mV with the tail, the output stage or the floating source kept instead. So the cascodes
    are kept.

    **Power-up.** The joined netlist of item 9 used ng. PSP's junction model makes the forward
    current linear above a limit that it applies to the instance as a whole, so a joined drain
    junction carries far less current in forward bias than its fingers. Swept alone at ff and -40 C
    with the gate on the drain, xout_p's drain junction carried 3.5 mA at 1.6 V as one instance of
    ng=25, 25.7 mA as 25 fingers and 25.7 mA as one instance of m=25. At power-up out and vmid start
    at mid-supply while vdd starts at zero, which forward-biases the drain junctions of xout_p and
    xhold_p. With ng, slot_fast at fast stopped at 6.25e-14 s ("timestep too small", node vdd). With
    m it runs, and every transient compared below ran with the decks' own power-up. Starting the
    supplies at their values (`.ic v(vdd)={vdd} v(vdd_logic)={vdd_logic}`) is no fix: the run stopped
    at its initial time point, with signoff's extraction too. frame_fast, frame_slow, slot_slow,
    startup and the model bench have not run on the joined netlist.

    **Operating points.** In the stability bench at fast (benches/fixture/loop_gain.inc as then being
    changed, `optran 0 1 1 10n 3u 0`), gmin and source stepping failed at 14 of its 18 operating
    points with the joined netlist, and the transient operating point that follows stopped with
    "timestep too small" at 7 of them, whose loop-gain files held the previous point's data. With the
    committed loop_gain.inc (`optran 1 1 1 10n 3u 0`) one point failed and the run took 766 s
    against 275 s. With the cascodes joined as well, all 18 points converged in 16 s against 65 s
    for signoff's extraction, and with the joined instances split back into 418 fingers the failing
    point converged. Why the joined instances make the stepping fail is not known. The solution
    itself is the same: where the transient operating point converged, out differed by 0.1 uV from
    signoff's extraction. `signoff extract signoff/arkod.toml driver_core` accepted the netlist as the
    cell's `extracted` path.

    Each comparison below ran the same deck twice, the "before" by `signoff sim signoff/arkod.toml
    BENCH --corner C -j 1` on signoff's extraction, the "after" in a copy of that run folder with the
    driver core's subcircuit of cells.spice replaced by the joined netlist, by `ngspice -b run.sp` and
    the bench's post command. Both ran on the working tree of commit 95d5747 with the
    bench changes then in progress, beside up to six other simulations on the 8 cores, so the times
    are loose and the load time an iteration is the steadier figure. These runs had the Rdraw lines in
    an earlier form, r='1 + 0*(draws)', which signoff cannot read. Offset samples 2 and 3 ran again with
    the tc1 form and gave the same figures to every printed digit.

    | bench, corner | figure | signoff's extraction | joined | change |
    |---|---|---|---|---|
    | slot_fast, fast | error_pct (% FS) | 0.3679 | 0.3636 | -0.0043 |
    | | error_up_pct (% FS) | -0.0420 | -0.0396 | +0.0024 |
    | | history_pct (% FS) | 0.1574 | 0.1570 | -0.0004 |
    | | gain | 0.87908 | 0.87905 | -0.00003 |
    | linearity, fast | deviation_pct (% FS) | 0.25903 | 0.25916 | +0.00013 |
    | | gain | 0.877149 | 0.877151 | +0.000002 |
    | offset, tt, samples 3 | input_mv, samples 1, 2, 3 | -1.9466, 0.2037, 2.4822 | -1.9353, 0.2037, 2.5390 | +0.011, 0.000, +0.057 |
    | offset, tt, samples 0 | input_mv | -0.995301 | -0.995305 | 0.000004 |
    | stability, fast | pm_min_deg | 61.774 | 7 of 18 points failed | |

    | bench, corner | elapsed (s) | iterations | accepted / rejected points | load (s) | load an iteration (ms) |
    |---|---|---|---|---|---|
    | slot_fast, fast | 1,005 / 946 | 28,505 / 28,839 | 5,710 / 1,456 against 5,794 / 1,488 | 783 / 740 | 27.5 / 25.6 |
    | linearity, fast | 797 / 751 | 67,144 / 70,045 | 15,817 / 4,344 against 16,391 / 4,595 | 632 / 596 | 9.42 / 8.51 |
    | offset, tt, each of 3 samples | 41 to 49 / 35 to 43 | 3,596 to 3,697 / 3,779 to 3,798 | 771 to 779 / 215 to 231 against 806 to 811 / 231 to 238 | 30 to 36 / 26 to 31 | 8.2 to 9.9 / 6.8 to 8.1 |
    | stability, fast | 65 / 1,198 | 18,080 / 324,854 | | 48 / 515 | |

    Netlist loading and expansion took 12 s before and 16 s after in slot_fast, which the Rdraw lines
    lengthen. The lever is about 7% of slot_fast's load and 10% of linearity's, far less than
    the fifth that signoff's extraction costs over the schematic (item 9), since only 182 of the 418
    fingers are joined, into 19 instances. With the cascodes joined (139 transistors) it was 13% and
    18%, with the offset samples above moved by up to 0.19 mV.

    Fix: none taken. The saving is 7 to 10% of a run, the stability bench's operating points fail
    with it, and the scripts would add an extraction to every build, so the port benches keep
    signoff's extraction.

## Extracted capacitance

Magic's wiring capacitance, summed over each net from signoff's extraction of this layout in the run of
`signoff sim signoff/arkod.toml slot_fast --corner tt` on commit 9dedbb0 (2,491 fF in all):

| net | fF | its wiring in the layout |
|---|---|---|
| gate_bottom (summing) | 208 | the bottom mirror's gate line along ten units and ten cascodes in row 2 |
| fold_p_right | 202 | the Miller capacitor's top-plate tab and pad, the drops and a riser from row 7 to rows 0 and 2 |
| inn | 189 | eight pair units, two boosters and four switches over rows 0, 1, 4 and 5 |
| gate_top (summing) | 182 | the top mirror's gate line along fourteen units in row 3 |
| fold_n_right | 179 | as fold_p_right, rows 7, 0, 1 and 3 |
| cascode_n | 170 | the bottom cascodes' gate line |
| gate_n, gate_p | 135, 122 | the output devices' gates, rows 2 to 5 |
| inp | 116 | sixteen pair units and two boosters in rows 0 and 1 |
| out | 109 | the output devices, the switches and both Miller capacitors' bottom plates |

The schematic's estimates were 30 fF on each of these nets, 50 fF on out and 93 fF of bottom plate on
out for each Miller capacitor.
