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
