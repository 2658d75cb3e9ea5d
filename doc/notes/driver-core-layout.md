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
    which also starts from a DC point, took 296 s at fast against 16 s. The operating point itself is
    not mended; the bench's time-out is now 40 minutes, inside the 40 that the frame runs beside it
    take, and no sign-off run has tried it yet (signoff/pending, stretch_rows).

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
