# Crossings

The corners of the sign-off run are tt, slow, fast and slow_cold. Before those count as closed, each
block's shortest bench runs once, outside CI, at the crossings that the specification's ranges allow.
The crossing headers are written by benches/blocks/corner.py, and `make crossings` runs every block
bench at every crossing, each in its own folder with its own header, and collects the figures in
build/crossings/figures.md (mk/crossings.mk).

| crossing | devices | passives | temperature | vdd | vdd_logic | what it stresses |
|---|---|---|---|---|---|---|
| sf_cold | sf | typical | -40 C | 3.6 V | 1.08 V | shifter pull-down against a strong latch |
| fs_hot | fs | typical | 125 C | 3.0 V | 1.32 V | shifter skew, weak PMOS |
| ff_hot | ff | typical | 125 C | 3.0 V | 1.08 V | leakage and the drift of a held sample |
| ss_bcs | ss | bcs | 27 C | 3.3 V | 1.2 V | slow devices with small Miller and storage capacitors |
| ff_wcs | ff | wcs | 27 C | 3.3 V | 1.2 V | fast devices with large capacitors |
| sf_hot | sf | typical | 125 C | 3.0 V | 1.08 V | the port's linearity with fast PMOS at the hot, low-supply end (port bench only) |
| slow_bcs | ss | bcs | 125 C | 3.0 V | 1.08 V | the follower's phase margin, smallest Miller capacitors against the slowest output stage (stability_crossing, in CI) |

The fifth sign-off corner, fast_hot (ff, wcs, 125 C, 3.0 V), is not a crossing: every row runs there.

## Results

The rows of core_loop, core_op and core_step and the port's linearity are from `make crossings
CROSSING_BENCHES="core_loop core_op core_step" CROSSINGS_JOBS=3` on commit 32d8f5c (15 block runs and 6
port runs, all ok), whose falling-step booster has its n-well on vdd (doc/notes/linearity-fast-hot.md).
The other rows are from `make crossings CROSSINGS_JOBS=1` on commit b0fc46d, with every block bench but
storage_array and sequencer_timing (50 runs, all ok); those blocks are the same in both commits, since
only the core's input stage changed between them. The sequencer_timing rows are from the same target
at sf_cold and ss_bcs on the working tree before b0fc46d, whose sequencer and its netlist are the same.

| figure | bench | limit or aim | sf_cold | fs_hot | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| phase margin, lowest of three levels and both modes (deg) | core_loop | 55 limit, 60 aim | 67.3 | 65.3 | 65.4 | 63.2 | 69.2 |
| phase margin, lowest of the handover scan (deg) | core_loop | 55 limit, 60 aim | 64.9 | 63.6 | 64.1 | 60.8 | 67.2 |
| DC loop gain at the lowest level, fast mode (dB) | core_loop | | 77.8 | 58.3 | 56.4 | 72.6 | 73.1 |
| 0.5% settling up / down, fast mode (ns) | core_step | 17.5 | 10.4 / 11.8 | 14.2 / 14.4 | 13.6 / 13.9 | 11.1 / 11.5 | 12.7 / 13.5 |
| 0.5% settling up / down, slow mode (ns) | core_step | 35 | 16.7 / 17.4 | 23.2 / 22.2 | 21.8 / 21.2 | 18.5 / 18.7 | 20.0 / 21.4 |
| follower offset at the lowest level, fast mode (mV) | core_op | | 0.06 | 0.19 | 0.22 | 0.08 | 0.05 |
| largest booster current at a static point (nA) | core_op | off at balance | 0.0000 | 0.03 | 0.14 | 0.0000 | 0.0000 |
| smallest saturation margin (mV) | core_op | 100 aim | 92 | 5 | -8 | 130 | 112 |
| bias lines, fast / slow mode (uA) | bias_generator | 10 / 5 | 10.02 / 5.01 | 10.01 / 5.01 | 10.01 / 5.01 | 10.01 / 5.01 | 10.02 / 5.01 |
| bias settling after enable (ns) | bias_generator | 1000 | 94 | 104 | 103 | 95 | 93 |
| generator supply while disabled (nA) | bias_generator | 1000 | 0.003 | 0.22 | 0.39 | 0.0001 | 0.02 |
| select shifter delay / skew (ns) | shifter_select | 2.0 / 0.5 | 1.55 / 0.14 | 1.12 / 0.26 | 1.12 / 0.23 | 1.07 / 0.20 | 0.79 / 0.16 |
| shifter static current (uA) | shifter_select | 1 (aim) | 0.59 | 0.22 | 0.24 | 0.35 | 0.40 |
| track shifter delay / skew (ns) | shifter_track | 2.0 / 0.5 | 1.34 / 0.11 | 1.62 / 0.20 | 1.54 / 0.18 | 1.43 / 0.16 | 1.11 / 0.13 |
| select output without vdd_logic (V) | shifter_power | 0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| write injection, level-dependent part (mV) | storage_cell | 2.6 | 0.20 | 0.05 | 0.02 | 0.12 | 0.11 |
| read switch resistance at mid-scale (Ohm) | storage_ron | 1000 (plan) | 520 | 1248 | 1071 | 928 | 670 |
| held-sample drift over 1 us, low level (mV) | storage_leak | | 0.001 | 0.066 | 0.099 | 0.000 | 0.008 |
| select rise delay from the slot edge (ns) | sequencer_timing | 4.6 | 3.29 | | | 3.32 | |
| bus reset width (ns) | sequencer_timing | 1.5 to 3.5 | 2.50 | | | 2.56 | |
| gap, bus reset off to select on (ns) | sequencer_timing | 0.3 | 0.61 | | | 0.58 | |

The port's linearity bench, through `signoff sim` on a scratch configuration whose corners are the
crossings (measure/crossings.py port-config), in the same run of commit 32d8f5c (each run 392 to 514 s
by its deck's `rusage`):

| row | limit | sf_cold | fs_hot | ff_hot | ss_bcs | ff_wcs | sf_hot |
|---|---|---|---|---|---|---|---|
| linearity (% FS) | 0.5 | 0.264 | 0.194 | 0.198 | 0.260 | 0.236 | 0.182 |
| gain | 0.8 to 1.0 | 0.901 | 0.897 | 0.896 | 0.890 | 0.907 | 0.897 |

On commit 6fb01f6, before the booster's well moved, the same bench gave 0.717% at sf_hot and 0.797% at
ff, typical, 125 C, 3.0 V (doc/notes/linearity-fast-hot.md).

- The phase margin reaches its 60 deg aim at every crossing, lowest at ss_bcs (slow devices with the
  bcs Miller capacitors) at vmid + 0.2 V.
- The saturation margin misses its 100 mV aim at the two hot crossings at 3.0 V: the bottom cascodes
  are at the edge of saturation (5 and -8 mV) in fast mode at the top of the range, where gate_n idles
  lowest (doc/notes/core-margin.md).
- The read switch resistance at mid-scale exceeds the plan's 1 kOhm at fs_hot and ff_hot. That budget
  binds no row, and the slot figures include it.
- The bias generator, which had no block bench, now meets its currents at every crossing; at the
  corners it had given half its current at slow_cold (doc/notes/bias-enable-switch.md).

## Not run yet

- sequencer_timing at fs_hot, ff_hot and ff_wcs (about 2,000 s of CPU each) and storage_array at the
  five crossings.
- The power-up with vdd before vdd_logic is shifter_power above: every output stays at 0 V while
  vdd_logic is absent.
