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
