# Offset from the top mirror

We measured the offset with the PDK's mismatch models (mos_tt_mismatch of cornerMOShv.lib, which draws agauss Vth, mobility, W and L for each hv device) in 30 operating points with `.option seed=1` to `seed=30`. The core is a follower at tt, fast mode, in+ at vmid through 1 kOhm, loaded as in core_op.sp, and the figure is out - in+. Each run takes 0.4 s of CPU.

After the floating current went to 1.75 times (core-slew.md), the sigma was 4.6 mV, above the specification's 4 mV. We repeated the 30 runs with mismatch switched off (mm_ok=0) on all but one group of devices.

| group | sigma (mV), top mirror L 0.5 um | sigma (mV), L 0.8 um |
|---|---|---|
| input pairs | 1.36 | 1.36 |
| top mirror | 3.28 | 1.99 |
| bottom mirror | 1.52 | 1.51 |
| cascodes | 0.37 | 0.31 |
| floating source, class-AB and output devices | 0.03 | 0.03 |
| tail, switch, boosters, TGs | 0.002 | 0.002 |

The input-referred share of a mirror grows with the square root of its current and falls with its length, whatever its width. The top mirror had gone from about 150 uA to 290 uA at L 0.5 um. It now has L 0.8 um at the same W/L (98/0.8 um), and its replica in the floating source bias follows. The longer mirror cost 3 deg of margin at the fast corner, which the Miller capacitors (0.64 to 0.67 pF) and the output stage replicas (1/123 to 1/125) bought back.

The final sigma is 3.5 mV with a mean of -0.3 mV. The second iteration, run the same way, gave 2.9 mV, against its hand estimate of 2.1 mV. A bottom mirror at L 2.4 um brought the sigma to 3.3 mV but cut the margin at the fast corner to 53 deg, because that mirror pole sits in the P pair's path, and was not kept. The 2.5 mV target is not met.

## Mirror degeneration

The PDK's mismatch model draws, for each hv device, a Vth shift of 7 mV um (NMOS) or 4.5 mV um (PMOS) over the square root of the area, a mobility factor of 0.5% um or 0.4% um over the same, and an absolute shift of W and L of 3 nm each. The L shift does not scale with area, so at L 0.8 um it gives each top mirror device a 0.38% current error. Over the 0.89 mS of both pairs at mid-scale that is 1.7 mV of offset, against 1.1 mV from Vth, which together give the measured 2.0 mV. A wider or larger mirror at the same L therefore barely helps. Only a longer L or source degeneration reduces the current error.

We tried rppd source degeneration in scratch copies of the summing stage, with the cascode gate biases shifted by rppd in series with their diodes to keep the mirrors in saturation, and the replicas in the floating source bias degenerated in proportion. The figures below are the offset sigma over seeds 1 to 30 at tt, the lowest margin of the fine scan at the fast corner, and the fast-mode 0.5% settling and the slow-mode rising slew at the slow corner.

| variant | sigma (mV) | scan minimum (deg) | 0.5% up / down (ns) | slow-mode slew up (V/us) | supply, tt mid (mA) |
|---|---|---|---|---|---|
| third iteration | 3.49 | 59.5 | 14.2 / 15.2 | 225 | 2.40 |
| top mirror 98/0.8 um on 1 kOhm | 2.79 | 59.7 | 23.9 / 16.0 | 182 | 2.42 |
| top 140/0.56 um on 800 Ohm, bottom 55/1.0 um on 600 Ohm | 3.04 | | | | 2.42 |
| top 150/0.8 um on 1 kOhm, bottom 35/1.6 um on 600 Ohm | 2.60 | 57.9 | 22.5 / 14.0 | 184 | 2.43 |
| top 225/1.2 um on 700 Ohm | 2.72 | 55.3 | 21.3 / 16.3 | 190 | 2.41 |

Every variant lost the rising settling at the slow corner, by 7 to 10 ns, and the rising slew in slow mode fell below 200 V/us. The mirror current moves from about 220 uA to 400 uA across the range, so the drop on the degeneration moves with it while the cascode bias stays fixed. At the slow corner the top mirror entered triode at the high level and the bottom mirror at the low level, where the third degenerated variant also showed 8.2 mV of systematic offset in fast mode. The shorter mirrors of the second variant halved both mirror shares in runs with a single group mismatched (top 1.04 mV, bottom 0.91 mV), but seeds 3, 6 and 30 still gave 5 to 7 mV, so the full sigma did not follow. The longest top mirror cost 4 deg of margin at the fast corner, unlike the degeneration alone.

None of these was kept. The 30 runs take 12 s of CPU in all, core_loop.sp at the fast corner 5.7 to 6.0 s, core_step.sp at the slow corner 1.9 to 2.4 s. The rppd mismatch (1.5% um in the PDK's res_typ_mismatch section) is not part of these runs. At 1 kOhm and 62 um2 it would add an estimated 0.4 mV.

A degenerated mirror needs a cascode bias that follows the mirror current, or 0.2 to 0.3 V more headroom than a 3.0 V supply leaves at the slow corner. The 2.5 mV target is still not met.

## Fourth iteration: the fold current

The slot-error fix at slow_cold (slot-error-slow-cold.md) raised the mirror current from 290 uA to
about 415 uA at mid-scale. With the mirrors unchanged, the 30 samples of the port's offset bench gave
5.32 mV, against 3.83 mV before. The core-alone estimate, the follower at tt with in+ through 1 kOhm
and the mos_tt_mismatch section, seeds 1 to 30 (scratch deck, about 0.4 s a seed), was run for each
variant:

| variant | core-alone sigma (mV) | worst margin, fast corner (deg) | port offset_sigma (mV) |
|---|---|---|---|
| third iteration (290 uA) | 3.44 | 60.6 | 3.83 |
| 415 uA, mirrors as before | 4.29 | 60.6 | 5.32 |
| the same with 0.15 V more cascode headroom | 4.32 | 62.6 | 4.84 |
| and top mirror 147/1.2 um | 3.61 | 58.6 | |
| and bottom mirror 52.5/2.4 um | 3.38 | 53.7 | |
| and bottom mirror 43.75/2 um (kept; 465 uA) | 3.36 | 56.0 | 3.93 |
| the 2.4 um bottom mirror with 0.75 pF Miller capacitors | 3.38 | 57.6 | |
| both mirrors at twice their L, same W | | 48.5 | |

The margin is core_loop.sp's lowest of three levels and both modes. The kept variant meets the 4 mV
row by 0.07 mV in the port, and the fast-corner margin by 0.9 deg in the port's stability bench
(55.9 deg), so the offset and the margin now trade against each other at this mirror current.

## Fifth iteration: the offset where each pair conducts alone

At mid-scale both pairs conduct and average their offsets, so the offset rows now also read the
bottom and the top of the range, where the P pair or the N pair conducts alone. We sized the core for
those two levels.

We ran the core alone as a follower at tt in fast mode with mos_tt_mismatch (rppd and MIM without
mismatch), in+ from an ideal source through 1 kOhm, out loaded with 5 pF and 2 kOhm to mid-supply and
0.3 pF of pad as in core_op.sp, ideal 10 uA into the four bias pins. The figure is out - in+ from an
operating point at vmid - 0.9 V, vmid and vmid + 0.9 V, over seeds 1 to 30, about 1.3 s of CPU a seed.
Each variant is written from the committed subcircuits by a script that changes unit sizes and
switches mismatch off (mm_ok=0) outside one group. A second netlist splits every device into its
layout fingers (w, l and nf of the rows in layout/driver_core.tcl, one instance a finger), as the
extraction does, and estimates the drawn core at about 7 s a seed.

Note that the draws follow the order of the instances in the netlist. The committed files and the
regenerated netlist hold the same devices in another order, and gave 4.36, 3.04 and 3.75 mV against
3.72, 2.64 and 3.52 mV over the same seeds. A 30-seed sigma is therefore good to about 15%. Variants
that keep the count and order of instances draw the same numbers, so comparisons between them are
closer than that.

### Group breakdown

Committed sizes, regenerated netlist, seeds 1 to 30, mismatch on one group at a time (output sigma, mV):

| group | bottom (P pair alone) | mid-scale | top (N pair alone) |
|---|---|---|---|
| P pair | 1.28 | 0.75 | 0.00 |
| N pair | 0.00 | 0.49 | 1.26 |
| top mirror | 1.90 | 1.54 | 2.40 |
| bottom mirror | 3.03 | 2.07 | 2.22 |
| cascodes | 0.17 | 0.11 | 0.17 |
| the rest | 0.01 | 0.01 | 0.01 |
| all | 3.72 | 2.64 | 3.52 |
| all, split into layout fingers | 3.79 | 2.65 | 3.07 |

The bottom mirror dominates at the bottom, and the two mirrors share the top about equally. The
pairs' own shares stay near 1.3 mV. Each mirror's error current reaches the output whichever pair
conducts, and it is referred to the input through the gm of that pair alone. The mirror shares come
from Vth mismatch. The per-instance dl draw is already averaged by the units and, in the layout,
by the fingers, which is why the split netlist reads little lower at the bottom. A mirror's share
therefore falls with its L (and with its overdrive), and hardly with its width or its unit count.

The split estimate at the bottom over the port's gain of 0.877 is 4.32 mV, close to the 4.36 mV that
the offset bench read on the extracted core. At the top the port read 4.63 mV against 3.5 mV from
this estimate, so the read path adds more there than the core.

### Attempts

Margin is the lowest over both modes and nine levels of a copy of core_loop.sp at the fast corner,
with the bias generator and the schematic core in place of the drawn one (62.99 deg on the committed
schematic, against 61.8 deg on the drawn core). Settling is the fast-mode 0.5% settling of
core_step.sp at the slow corner (up / down). Saturation is the smallest margin of core_op.sp at tt,
slow, fast and slow_cold. Supply is core_op.sp at tt, fast mode, mid-scale. Offsets are output sigma
in mV, seeds 1 to 30 (bottom / mid / top).

| variant | offset, schematic | offset, split | margin (deg) | settling (ns) | saturation (mV) | supply (mA) |
|---|---|---|---|---|---|---|
| committed sizes | 3.72 / 2.64 / 3.52 | 3.79 / 2.65 / 3.07 | 62.99 | 17.27 / 16.58 | 80 | 2.66 |
| bottom mirror 5 x 20.3/1.9 um | | | 58.50 | | | |
| top mirror 7 x 14.9/0.85 um | 3.51 / 2.41 / 2.99 | 3.63 / 2.49 / 2.75 | 60.93 | 16.78 / 16.54 | 79 | 2.66 |
| both mirrors as above | 2.69 / 1.86 / 2.54 | | 56.44 | 15.97 / 15.35 | | |
| P pair 8 units a side | | | 58.80 | | | |
| N pair 8 units a side | | | 55.48 | | | |
| both pairs 8 units a side | | | 51.77 | | | |
| top 0.85 um, bottom 5 x 16/1.5 um | 3.04 / 2.10 / 2.74 | | 58.94 | | | |
| and output replicas 1/153 | | | 60.43 | | | |
| both mirrors, Miller 1.0 pF | as both mirrors | 2.75 / 1.92 / 2.26 | 58.74 | 17.44 / 16.84 | 60 | 2.65 |
| both mirrors, Miller 1.05 pF | | | 60.37 | 18.59 / 18.01 | | |
| both mirrors, output replicas 1/153 | | | 57.90 | | | |
| top 0.85, bottom 1.5 um, replicas 1/153, Miller 1.0 pF | | | 62.66 | 18.07 / 17.60 | | |
| both mirrors, replicas 1/153, Miller 1.0 pF | | | 60.10 | 17.57 / 16.87 | | 2.97 |
| top 0.85, bottom 5 x 18.1/1.7 um, replicas 1/153, Miller 1.02 pF | | | 62.06 | 18.33 / 17.77 | | |
| both mirrors, replicas 1/167, Miller 1.0 pF | | | 61.21 | 17.68 / 16.89 | | 3.29 |
| bottom mirror alone at 1.9 um, Miller 1.0 pF | | | 60.67 | 17.95 / 16.85 | | |
| both mirrors, Miller 1.05 pF on the N side only | | | 58.59 | 17.21 / 17.10 | | |
| both mirrors, Miller 1.05 pF on the P side only | | | 58.52 | 17.41 / 16.29 | | |
| both mirrors, top units 12.6 um wide, Miller 1.0 pF | | | 59.06 | 17.58 / 16.92 | | |
| both mirrors, top units 11.2 um wide, Miller 1.0 pF | | | 59.27 | 17.68 / 16.98 | | |
| both mirrors, Miller 1.0 pF, cascode bias stack 0.57/1.9 um | as both mirrors | | 58.76 | 17.44 / 16.84 | 66 | 2.65 |

Every variant scales the mirrors' replicas with them (the floating source stacks at 1/26 of the
mirror side, the triode devices of the cascode bias at the same W/L relative to their mirror). The
Miller capacitors change DC nothing, so their offsets are those of the same mirrors. Where a column
is empty that bench was not run on the variant.

- The mirror gates' poles cost most of the margin at vmid + 0.2 V in fast mode, where the margin is
  lowest. The 0.85 um top mirror cost 2.1 deg, the 1.9 um bottom mirror 4.5 deg, both 6.6 deg.
- Wider pairs cost more margin than the longer mirrors for the same offset, and load the bus: twice
  the P pair raised the input capacitance at the top from 195 to 266 fF, twice the N pair at the
  bottom from 149 to 227 fF (tt, fast mode). Neither was pursued.
- The longer mirrors shortened the settling at the slow corner by 1.3 ns, which pays for Miller
  capacitors of 1.0 pF but not of 1.05 pF.
- The output replicas buy about 1.5 deg for each 10% of quiescent current, but 1/153 adds 0.31 mA
  at tt, which would take the port's supply_fast from 2.90 mA past its 3.2 mA limit.
- At the same W/L the 1.9 um bottom mirror has a larger Vdsat, and it left 60 mV at slow_cold in
  slow mode at the bottom of the range (93 mV before). The cascode bias stack moves that margin
  between the mirror and its cascodes at slow, very steeply: its mirror device at 0.50 um gave 97 and
  10 mV, at 0.57 um 66 and 67 mV, against 80 mV kept before.

### Proposed sizes

The variant that meets the offset aim is both longer mirrors with 1.0 pF Miller capacitors. Its split
estimate is 2.75, 1.92 and 2.26 mV at the output, about 3.1 mV input-referred at the bottom before
the read switches. It loses 4.2 deg of margin on the schematic (58.76 deg, so about 57.5 deg on the
drawn core against the 55 deg limit), and the bottom mirror and its cascodes keep 66 mV of
saturation margin. The supply and the input capacitance do not change.

| device | w (um) | l (um) | units a side | nf a unit | finger (um) |
|---|---|---|---|---|---|
| xtop_left_n, xtop_right_n | 14.9 | 0.85 | 7 | 2 | 7.45 |
| xstack_p_mirror | 4.012 | 0.85 | 1 | 1 | |
| xbias_mirror_p | 0.596 | 0.85 | 1 | 1 | |
| xbottom_left_n, xbottom_right_n | 20.3 | 1.9 | 5 | 3 | 6.77 |
| xstack_n_mirror | 3.904 | 1.9 | 1 | 1 | |
| xsink_float | 5.856 | 1.9 | 1 | 1 | |
| xbias_mirror_n, xsink_mirror | 0.57 | 1.9 | 1 | 1 | |
| xmiller_n, xmiller_p | 25.8 | 25.8 | | | |

The mirror fingers stay within 4.6 to 8 um, so rows 2 and 3 keep their height, and every unit of a
mirror side has the nf of its partners. Row 2 grows by ten fingers.

Within 2 deg of margin and no more supply current, the only change we found is the top mirror at
0.85 um (60.93 deg). Its split estimate is 3.63, 2.49 and 2.75 mV, which meets the top but not the
bottom, where the bottom mirror still gives about 3 mV.

The 3.0 mV aim and the 2 deg budget cannot both be met by sizing the mirrors, pairs or Miller
capacitors alone. We kept the sizes above, since the offset rows are limits and the margin has its
55 deg limit, and drew them (layout/driver_core.tcl, DRC and LVS pass).

### The port on the drawn core

The port's offset bench (`signoff sim signoff/arkod.toml offset --corner tt --samples 30`, seeds 1 to
30, input-referred, mV):

| core | mid-scale | bottom | top | top mean |
|---|---|---|---|---|
| committed sizes, extracted (80a03a2) | 3.29 | 4.32 | 4.18 | -10.0 |
| kept sizes, extracted | 2.25 | 2.87 | 2.83 | -9.1 |

The port's stability bench at fast gave 57.77 deg on the drawn core (fast mode, vmid + 0.2 V), against
61.77 deg before and the 55 deg limit. Linearity at fast was 0.260% against 0.261% before.

The top mean is systematic, the same in every sample: the line through +0.6 and +1.25 V is steeper
(0.889) than the mid-scale gain (0.882), so it meets the written zero about 9 mV below it. It is the
bend of the transfer that the linearity row bounds, and the offset rows take the sigma.

Still open:

- 2 to 3 deg of margin back at fast from another source than current or Miller capacitance, for
  example lower capacitance on the mirror gates' nodes.
- The saturation margin of the bottom mirror and its cascodes, 66 mV at slow and slow_cold, against
  80 mV before and the 100 mV aim.
