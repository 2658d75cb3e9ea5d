# CPU time of the static benches

## Reservoir start in the power-up

### Symptom

In the static decks vmid sat 0.66 mV below vdd/2 for the whole run, although
benches/fixture/power_up.inc starts the board's 100 nF, the vmid pad and the reservoir at mid-supply.
The linearity deck at tt, cut to 300 ns with v(vmid) saved and run with ngspice, had vmid 0.653 mV low
at 300 ns. The model's bus deck (benches/model/bus.sp) starts the reservoir's inner node as well and
does not have the error.

### Cause

The kit's cap_cmim is a 55 mOhm resistor from its PLUS pin to an inner node and the capacitor from
there to MINUS. The `.ic` named only vref, the outer node, so the 40 pF reservoir started at 0 V and
charged at the first step from the board's 100 nF: 66 pC, 0.66 mV. The board's 500 Ohm gives that
back in 50 us, far longer than any static run.

### Fix

power_up.inc starts the inner node too (`v(xdut.xarray.xcres.1)`). It is included by linearity,
offset, startup and the model's transistor slot deck (benches/model/slot_fast.sp), all of which name
the port `xdut`. The whole-port decks carry their own `.ic` lines and are not changed here.

Each pair ran at once at tt, one thread a run, through `signoff sim signoff/arkod.toml BENCH --corner
tt -j 1` (offset with `--samples 0`), before in a copy of commit 95d5747 and after in the working tree,
whose run decks differed from the copy's in the `.ic` lines alone:

| figure at tt | before | after |
|---|---|---|
| linearity deviation_pct (% FS) | 0.205267 | 0.2055 |
| linearity gain | 0.886156 | 0.886153 |
| linearity held outputs, each of 32 | | 80 to 90 uV higher |
| offset input_mv, no mismatch | -1.08576 | -0.995278 |
| offset gain | 0.884174 | 0.884176 |
| offset held mid-scale output (V) | 1.64904 | 1.64912 |
| linearity elapsed (s) | 782.1 | 790.6 |
| offset elapsed (s) | 94.5 | 95.5 |

Every held output rose by about a tenth of the vmid error, the share of the bus in the charge
sharing after the bus reset. With the fix the cut deck had vmid 4 uV above vdd/2 at 300 ns. The
comparisons below start from this fix.

## CPU time

### Symptom

In the sign-off run of commit a901323 the five static benches took about 200 CPU minutes of the
whole run's 630: offset 5,346 s over its 30 samples (before the 10 ns step limit of
benches-cpu-time.md took 27% off), linearity 562 to 757 s a corner, startup about 220 s a corner,
stability 89 to 296 s, and noise 31 to 45 s at the warm corners but over its 10-minute time-out at
fast and slow_cold (608 s and 1,541 s alone). core_loop, on the same fixture as stability, came on
top.

### Cause

- Every transient deck ran at reltol 1e-4. Three quarters or more of each run is device evaluation,
  so the cost follows the iterations: at reltol 1e-4 the read edges, the power-up and the track fall
  take steps of 0.03 to 0.2 ns, with four to five iterations an accepted point and a fifth to a
  quarter of the points rejected.
- linearity kept a 0.5 ns step limit, so its write phase alone cost 796 points at tt
  (benches-cpu-time.md).
- noise and stability start from a DC operating point, and ngspice begins every operating point with a
  plain Newton solve. On these decks it does not converge (in the noise deck at tt not within 1,000
  iterations), so gmin stepping follows, but at -40 C the plain solve's first factorization has
  already ordered the sparse matrix badly. The operating point of the noise deck at fast (`op` alone, in a copy of the run deck)
  took 167.7 s with 165,578 fill-in non-zeroes, 140 s of it in factoring. Started with gmin stepping,
  the same point took 11.6 s with 10,297. The noise deck also solved its point twice, once for `op`
  and once inside `.noise`.
- stability and core_loop reloaded the circuit with `reset` for each of their 18 cases, and every
  case paid the plain solve again.

### Fix

| bench | lever |
|---|---|
| linearity | reltol 1e-3 after the power-up, step limit 10 ns in place of 0.5 ns |
| offset | reltol 1e-3 after the power-up (the 10 ns step limit was already there) |
| noise | `.option noopiter keepopinfo`: the operating point starts with gmin stepping and is solved once, inside `.noise`, which leaves it in the plot op1 for the idle check |
| stability, core_loop | `optran 0 1 1 10n 3u 0` (no plain solve, then gmin and source stepping and the transient point as before), and the level and mode set by `alter` on the sources, with no `reset` |

linearity and offset run their first 200 ns, the power-up from `uic`, at the header's reltol 1e-4.
The control block in fixture/static_run.inc stops the run there, sets reltol 1e-3 and resumes.
startup keeps reltol 1e-4 throughout and has no lever. At reltol 1e-3 it stopped with "timestep too
small" on vdd twice:

- at tt 41 ns into the power-up, with reltol 1e-3 from the start, while the driver core's bias_off
  node rose by 0.57 V;
- at slow_cold 12,199 ns into the run, with the power-up at 1e-4, 99 ns after enable fell in slow
  mode.

The other corners ran through in both tries. linearity at every corner and offset at tt, without
mismatch and with seeds 1 to 30, ran through at reltol 1e-3 from the start as well. They share the
power-up with startup, so they take the split, but they have no enable edge.

The stimuli, the samples, the read instants, the 30 mismatch samples, the loop-gain levels, modes and
frequencies, and the corners are unchanged.

Each pair below ran at once at the corner where its bench cost most, one thread a run, through
`signoff sim signoff/arkod.toml BENCH --corner C -j 1` (core_loop through signoff/driver_core.toml):
before in a copy of commit 95d5747 with the power_up.inc of the section above, after in the working
tree with the levers, the only difference between the two run decks. Elapsed time is each deck's `rusage all`, with the other workers' runs on the
machine (load average 3.6 to 8.2 on 8 cores). For offset with mismatch each sample is its own run.

| bench, corner | figure | before | after | elapsed before (s) | elapsed after (s) |
|---|---|---|---|---|---|
| linearity, fast | deviation_pct (% FS) | 0.259025 | 0.260592 | 722.4 | 302.4 |
| | gain | 0.877149 | 0.877147 | | |
| | held outputs | | 2 to 80 uV higher | | |
| offset, tt, no mismatch | input_mv | -0.995278 | -0.995301 | 97.3 | 59.0 |
| | gain | 0.884176 | 0.884155 | | |
| offset, tt, sample 1 | input_mv | -1.92397 | -1.94664 | 97.5 | 51.3 |
| offset, tt, sample 2 | input_mv | 0.215038 | 0.203725 | 95.7 | 60.6 |
| offset, tt, sample 3 | input_mv | 2.49351 | 2.48223 | 103.6 | 59.4 |
| stability, fast | pm_min_deg | 61.7736 | 61.7736 | 272.6 | 69.0 |
| | largest change of the 18 margins (deg) | | 0.0013 | | |
| core_loop, fast | pm_min_deg | 61.7736 | 61.7736 | 229.8 | 90.2 |
| | largest change of the 18 margins (deg) | | 0.0002 | | |
| noise, slow_cold | output_uv | 162.905 | 162.905 | 834.0 | 24.8 |

The offset figures move in steps of 0.0113 mV, because static_run.inc prints the held outputs to six
digits (10 uV at the output above 1 V). Samples 2 and 3 moved by one step and sample 1 by two. The
mid-scale output of the run without mismatch printed 1.64912 V in both.

Counts of the pairs, from the same logs:

| run | accepted points | rejected points | iterations | fill-in non-zeroes |
|---|---|---|---|---|
| linearity, fast, before / after | 15,817 / 5,921 | 4,344 / 1,706 | 67,144 / 28,558 | 7,280 / 7,280 |
| offset, tt, no mismatch, before / after | 1,671 / 1,027 | 601 / 315 | 8,010 / 4,734 | 7,280 / 7,280 |
| stability, fast, after | | | 18,080 | 6,135 |
| core_loop, fast, after | | | 20,113 | 6,186 |
| noise, slow_cold, before / after | | | 3,774 / 1,787 | 200,342 / 10,297 |

`reset` also clears ngspice's counters, so the stability and core_loop runs before the change report
the last case alone: 1,136 and 1,502 iterations with 34,838 and 32,772 fill-in non-zeroes. The noise
run before the change spent 718 of its 834 s in factoring.

### Levers tried and not taken

- reltol 1e-3 from the start of the run, in linearity, offset and startup. The pairs ran first so,
  through signoff beside the same before runs: linearity at fast 0.259886% and gain 0.877143 in
  316.3 s, offset input_mv -0.995301, -1.94664, 0.203725 and 2.48223 in 43.8 to 50.4 s, startup at
  slow_cold settle_ns 245.494 (settle3 61.494 against 63.494) in 143.6 s. offset over seeds 1 to 30
  gave offset_sigma 3.275285 mV in 36.5 to 48.5 s a sample. startup at tt stopped as described above,
  and with the power-up at 1e-4 it stopped at slow_cold (`signoff sim ... startup --corner
  tt,slow,fast,slow_cold,fast_hot -j 1`, 125 to 151 s a corner where it ran through).

The rest ran with ngspice on copies of the run decks (`ngspice -b run.sp` beside the run's
.spiceinit), two at a time.

- Both stability changes are needed. At fast, `optran 0 1 1` with `reset` kept took 258 s with
  34,838 fill-in non-zeroes, and `alter` with `optran 1 1 1` took 301 s with 32,446; together they
  took 48 s with 6,135.
- startup with a longer step limit. At slow_cold and reltol 1e-3 a 10 ns limit took 114 s and a
  50 ns limit 75 s, against 167 s at 5 ns, but settle3 moved by 28 ns in both, settle5 by 7 and 8 ns
  and settle_ns by 2 and 8 ns. settle3 is the supply current's settling after the change to slow
  mode. Its tail runs near the 1% band for 30 ns, and there the runs with different step limits
  differ by up to 1% of the current, so the crossing moves far. At reltol 1e-4 a 10 ns limit took
  175 s against 241 s and moved settle_ns by 1 ns and settle5 by 2 ns. The settling times move in
  steps of 1 ns, the grid on which the deck writes its currents, so that left one step to the 2 ns
  that a lever may move them, and it was not taken.
- KLU for the transient decks. The linearity deck at fast stops at once with "KLU mode cannot create
  a new element", because vmid, which the power-up starts, has no diagonal element in the matrix.
  Without that `.ic` the run stopped at 0.53 ns with "timestep too small" on the track line, where
  Sparse runs on. Factoring is about a sixth of these runs, so KLU could not have saved more than
  that.
- The linearity deck cut to seven reads (880 ns) at fast showed the two parts of its lever: 213 s at
  reltol 1e-4 with the 0.5 ns limit, 116 s at reltol 1e-3, and 87 s at reltol 1e-3 with 10 ns.

## Every corner with the levers

One run a bench and corner, in the working tree, through `signoff sim signoff/arkod.toml BENCH --corner
tt,slow,fast,slow_cold,fast_hot -j 1` (offset at tt with its 30 samples, core_loop through
signoff/driver_core.toml), one thread a run, at most two at once, with the other workers' runs on the
machine. startup has no lever and runs with the power-up fix alone. Elapsed time is each run's
`rusage all`:

| bench | figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| linearity | deviation_pct (% FS) | 0.204729 | 0.159934 | 0.260592 | 0.173527 | 0.151236 |
| | gain | 0.886134 | 0.893171 | 0.877147 | 0.895024 | 0.892980 |
| | elapsed (s) | 269.4 | 236.5 | 295.4 | 252.2 | 255.2 |
| noise | output_uv | 189.315 | 212.408 | 173.890 | 162.905 | 207.817 |
| | elapsed (s) | 13.1 | 11.8 | 14.5 | 19.2 | 9.8 |
| stability | pm_min_deg | 64.3807 | 65.7748 | 61.7736 | 64.3546 | 66.5880 |
| | elapsed (s) | 65.8 | 53.5 | 68.6 | 75.5 | 42.3 |
| core_loop | pm_min_deg | 64.3807 | 65.7748 | 61.7736 | 64.3546 | 66.5880 |
| | elapsed (s) | 68.6 | 54.9 | 66.3 | 86.2 | 47.7 |
| startup | settle_ns | 208.498 | 229.486 | 180.500 | 245.494 | 219.496 |
| | elapsed (s) | 179.4 | 170.1 | 203.2 | 195.6 | 156.2 |

offset at tt over seeds 1 to 30 gave offset_sigma 3.275463 mV, 47.2 to 69.3 s a sample and 1,704 s in
all. Every stability and core_loop run measured all 18 cases, and every noise run's operating point
was the idle one (out within 0.1 mV of vmid).

At slow, where the lever was not shown above, linearity also ran before the change (copy of 95d5747
with the power-up fix, 578.7 s): 0.155767% and gain 0.893249. The lever moved them by 0.0042% of
full scale and 0.000078, within the 0.01% and 0.0001 it may move them. The two end levels moved most,
+92 uV at the bottom and -110 uV at the top, where the output is still settling at the read instant.

Against the sign-off run of a901323 (about 200 CPU minutes without core_loop, noise at fast and
slow_cold cut off at 10 minutes), these benches with core_loop now take about 77 CPU minutes over the
five corners, measured with two runs at once: linearity 1,309 s, offset 1,704 s, noise 68 s,
stability 306 s, core_loop 323 s and startup 905 s.

In the sign-off run of commit fd08e6a, eight runs at once on 8 cores, the same benches took linearity
1,680 s, offset 1,907 s, noise 74 s, stability 346 s, core_loop 415 s and startup 994 s over the
five corners, about 90 CPU-minutes, with every figure as in the table above (README, Results).
