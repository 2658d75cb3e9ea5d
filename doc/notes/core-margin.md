# Margin on the schematic with wire loads

## Starting point

The landed core met its rows only just: phase margin 55.9 deg at fast in the port's stability bench,
offset_sigma 3.93 mV, slot_error_fast 0.464% at slow_cold. With the estimated wire loads in the core
(30 fF on gate_p, gate_n, each folding node and each mirror gate, 50 fF on out) and the stability bench
extended across the pair handover (vmid - 0.3 V to vmid + 0.3 V in 0.1 V steps) and to the true output
extremes (vmid +- 1.21 V, 1.3 V times the highest gain of 0.93), core_loop.sp gave 53.6 deg at fast and
53.1 deg at the ss_bcs crossing, both at vmid + 0.1 V. The bottom mirror was in triode by 62 mV at
slow_cold in slow mode, and its cascode by 28 mV at slow in fast mode at the top of the range.

The targets before layout are 60 deg at every corner and crossing, 0.3% on both slot rows, 0.3% on
linearity, 3.5 mV on offset_sigma, 3.0 mA on supply_fast at tt, and 0.1 V of Vds - Vdsat on every
device that must stay saturated.

## What moved the margin

Each figure below is from scratch copies of the core's files with one change at a time, run through
core_loop.sp (lowest margin over the nine levels and both modes), core_step.sp (0.5% settling of the
fast-mode step at the slow corner, from the hold release), core_op.sp (smallest saturation margin over
the four corners) and a core-alone offset estimate (the follower at tt with mos_tt_mismatch, seeds 1 to
30, out - in+).

| variant | margin fast / ss_bcs (deg) | settling, slow (ns) | saturation (mV) | offset (mV) | supply, tt mid (mA) |
|---|---|---|---|---|---|
| landed core with wire loads | 53.6 / 53.1 | 13.4 / 13.9 | -62 | 3.42 | 2.64 |
| Miller capacitors 0.67 to 0.78 pF | 59.0 | 16.3 / 15.9 | | | |
| Miller capacitors 0.9 pF | 63.6 | 19.9 / 19.0 | | | |
| output replicas 1/125 to 1/139 (Iq up 11%) | 55.7 | | | | 2.93 |
| tracking cascode bias, bottom mirror 87.5/2 um, bottom cascodes 150 um | -2.4 deg | | -7 | 3.52 | |
| and mirror replicas at 1/26 instead of 1/39 (two thirds of the current) | -1.5 deg | | -18 | 3.15 | 2.42 |
| and pairs twice as wide, in- switches twice as wide, Miller 0.9 pF | 57.5 | 15.8 | -9 | 2.59 | 2.37 |
| and top mirror 73.5/0.6 um, bottom mirror 64/1.2 um | 60.5 / 59.8 | 16.4 | 2 | 3.03 | 2.37 |
| and output replicas 1/139, class-AB pair at rated lengths | 60.3 / 59.7 | 16.4 | 80 | 3.04 | 2.66 |
| kept: and Miller capacitors 0.93 pF | 61.5 / 60.9 | 17.1 | 80 | 3.04 | 2.66 |

- The margin is set at the pair handover, where both pairs conduct and the crossover peaks, and it
  falls by about 1 deg for every 2 MHz of crossover there. Only the Miller capacitors, the quiescent
  current and the mirror poles moved it.
- The mirror gates' poles sit in the signal path of half of each pair's current. At 147/1.2 um
  (top) and 87.5/2 um (bottom) they cost 4 to 7 deg. Shorter mirrors at the same W/L put these poles
  four times higher.
- Shorter mirrors raised the offset, because the kit draws a 3 nm shift of L once per instance,
  which is a 0.5% current error at L = 0.6 um. Each mirror side and each pair side is now drawn as unit
  devices (seven, five and four), as the layout will have them, which averages that draw, and the
  pairs are twice as wide, which lowers every mirror's share.
- The wider pairs load in- twice as much, so the in- switches doubled to keep their pole.
- Cutting the mirror current to two thirds (350 uA top and 405 uA bottom at mid-scale, tt) saved 0.22 mA, which the quiescent current takes back for
  margin. Before, the mirrors ran at 1.5 times that to feed the Miller current of the falling change at
  slow_cold. That change was slow because the core ran at half bias there (bias-enable-switch.md).

## Cascode bias

Each cascode gate now comes from a replica of its cascode stacked on a mirror device held in
triode, so the mirror's drain follows its Vdsat across corners and between the two bias currents. The
plain diode it replaces moved the bottom mirror's drain by 0.4 V between slow (fast mode) and slow_cold
(slow mode), which left no room for both the mirror and its cascode. The stack's mirror device sets the
split: a narrower one raises the folding node.

The saturation margin still misses its target by about 20 mV in two cases, which pull against each
other: the bottom cascodes at slow in fast mode at the top of the range, where gate_n idles low, and the
bottom mirror at slow_cold in slow mode at the bottom of the range. A wider bottom mirror (80 or 90 um)
with the stack retuned gave 83 to 88 mV and cost 0.6 to 1.2 deg, a wider cascode (320 um) 88 mV, and
more quiescent current did not help the left cascode, whose drain is the mirror gate. The kept
version has 80 mV, with the bottom cascodes in five 50 um fingers: in ten or forty fingers, whose width
is nearer the replica's, the margin was 71 and 66 mV.

## In the port

Whole-port runs of the kept core, with the bias generator fixed, each with `signoff sim` at one corner:

| bench | corner | figure | landed core | kept core |
|---|---|---|---|---|
| slot_fast | slow | error_pct | 0.205 | 0.101 |
| slot_fast | slow_cold | error_pct | 0.464 | 0.122 |
| slot_slow | fast | error_pct | 0.154 | 0.236 |
| slot_slow | slow_cold | error_pct | 0.036 | 0.211 |
| frame_fast | tt | supply_ma | 2.82 | 2.90 |
| offset | tt | offset_sigma (mV) | 3.93 | 3.75 |
| stability | fast | pm_min_deg | 55.9 | 60.27 |
| linearity | slow | deviation_pct | 0.146 | 0.481 |

These runs were made while the Miller capacitors (0.9 or 0.93 pF) and the shifters were still being
settled, so each differs from the kept version in one of them. The sign-off run named in the README has
the kept version's figures.

## Linearity at the bottom of the range

The linearity row moved toward its limit, from 0.146% to 0.481% at slow. The deviation comes from the
lowest level alone: the output at 0.2 V stored lies 11 mV above the line through the other levels
(slope 0.78 between the first two levels against 0.91 elsewhere), and the endpoint line then tilts by
that much. Four runs of the linearity bench at slow separate the causes:

| core | bias generator | deviation (%) |
|---|---|---|
| landed | landed, 8.06 uA at slow | 0.146 |
| landed | fixed, 10 uA | 0.323 |
| kept | landed | 0.235 |
| kept | fixed | 0.481 |
| kept, pairs half as wide | fixed | 0.632 |
| kept, pairs three quarters as wide | fixed | 0.543 |
| kept, output replicas back at 1/125 | fixed | 0.475 |

The landed figure owed half of its margin to the bias fault. At the lowest level the output sits 0.32 V
above ground with 0.59 mA of load, where the output NMOS is in triode and the loop gain rests on the
first stage, whose output resistance the shorter mirrors lowered. A wider output NMOS (135 um) raised
the DC loop gain there by 4 dB in core_loop.sp but took 4 deg from the margin at fast. The 0.3% aim for
linearity is not met, and the next step is a first stage with more gain at the extremes.

The bend had another cause, found later at fast_hot: the falling-step booster conducted with its
source and drain swapped at the lowest level, 5.1 mV of follower offset at slow. With its n-well on
vdd the kept core gives 0.175% at slow (linearity-fast-hot.md).
