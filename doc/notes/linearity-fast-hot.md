# Linearity at the hot, low-supply end

## Symptom

Runs of the linearity bench on commit 6fb01f6 at points of the range that the four first sign-off
corners do not hold gave these deviations from the endpoint line at 125 C and 3.0 V (limit 0.5%):

| devices | passives | deviation (%) | gain |
|---|---|---|---|
| ff | wcs | 0.858 | 0.903 |
| ff | typ | 0.797 | 0.896 |
| ff | bcs | 0.730 | 0.888 |
| sf | typ | 0.717 | 0.897 |
| tt | typ | 0.598 | 0.899 |
| fs | typ | 0.487 | 0.900 |
| ss | wcs (the slow corner) | 0.481 | 0.908 |

The cold points and the 3.6 V points passed. The error came from the lowest level alone: its output
lay 11 to 18 mV above the line through the other levels, and the endpoint line tilted with it. The
first of these points is now the sign-off corner fast_hot, and `signoff sim signoff/arkod.toml linearity
--corner fast_hot` gave 0.858% on the same commit.

## Cause

The core's own benches at fast_hot, on the same commit:

- core_op gave a follower offset of 24.5 mV at vmid - 1.21 V in fast mode, against 0.08 mV at
  mid-scale and 1.1 mV at the same level in slow mode.
- core_loop gave 47 dB of DC loop gain at that level (79 dB at mid-scale), which accounts for about
  5 mV. The rest is a systematic offset, so some current was leaving a summing node.
- The operating point showed it: the falling-step booster xboost_p carried 19.9 uA.

The booster's far terminal, boost_p, sits on fold_p_right (0.69 V) through its enable switch, while
in- is at 0.32 V at the bottom of the range. The PMOS then conducts with its source and drain swapped,
from fold_p_right to in-, with 0.40 V between source and gate. Its n-well was tied to in-, so the
well was 0.37 V forward-biased against that source, which lowers the threshold further. Fast PMOS and
125 C lower it again, which is why the figure followed the fast PMOS and the heat. The 19.9 uA left the
right folding node, and the pairs rebalanced by the offset. At vmid - 1.0 V the leak had fallen to
0.3 uA, so only the lowest segment bent. At the slow corner the same leak gave 5.1 mV of offset
(core_step's follower_offset_low_fast_mv), which is the bend at slow that core-margin.md describes.

core_op now prints boost_current_max_ua, the largest booster current over every static point it
solves, since both boosters must be off while in+ and in- agree.

## Attempts

Each was a scratch copy of the core with one change, run through core_op, core_loop and core_step at
the corners and crossings, and the port's linearity and slot benches through `signoff sim` at the
corners where the change could cost most. Settling is core_step's 0.5% figure of the falling change in
fast mode at the slow corner.

| core | booster current at fast_hot (uA) | offset at the lowest level, fast_hot (mV) | linearity fast_hot / slow (%) | falling slew / settling at slow (V/us, ns) | slot_fast at slow (%) | in+ capacitance at mid-scale, fast_hot (fF) |
|---|---|---|---|---|---|---|
| 6fb01f6, well on in- | 19.9 | 24.5 | 0.858 / 0.481 | 280 / 15.7 | 0.148 | 208 |
| well on vdd | 0.0001 | 0.22 | 0.173 / 0.171 | 232 / 16.8 | 0.245 | 222 |
| kept: well on vdd, twice as wide (48 um) | 0.0001 | 0.21 | 0.181 / 0.175 | 244 / 16.5 | 0.213 | 241 |

- With its well on vdd the booster's threshold carries the body effect while it boosts, so the
  falling slew dropped by a sixth. Twice the width wins back a quarter to a third of what was lost.
- The DC loop gain at the lowest level rose from 47 to 56 dB at fast_hot, since the leak had loaded
  the loop as well.
- The in+ capacitance grew by 33 fF, which lowers the gain by about 0.3%. Linearity is 0.18% at
  fast_hot, against the 0.4% aim, and the phase margin stays at 60.8 deg or more at every corner and
  crossing (core_loop's fine scan, lowest at ss_bcs), since the booster is off at balance.
- slot_slow on the first attempt gave 0.174% at slow, 0.197% at fast_hot and 0.213% at slow_cold.
- A well on the pairs' common source (tail_p) was not tried. During a falling change in- stays high
  while tail_p follows in+ down, so the source-well junction would conduct.

## Result

The sign-off run of commit 32d8f5c (README) gave linearity 0.248% at tt, 0.175% at slow, 0.305% at
fast, 0.205% at slow_cold and 0.181% at fast_hot, against 0.5% and the 0.4% aim for the worst, with the
phase margin 61.3 deg or more at every corner and supply_fast 2.90 mA at tt. At fast the figure rose
from 0.289% (b0fc46d) to 0.305%; there the deviation is a bow over the whole range, not the bend at the
bottom. The port's linearity bench in `make crossings` on the same commit gave 0.182% to 0.264% at the
five crossings and at sf, 125 C, 3.0 V (doc/crossings.md). The saturation
margin at fast_hot is still -8 mV in the bottom cascodes at the top of the range in fast mode, the
case that the ff_hot crossing showed before (core-margin.md). The 100 mV aim stays on the pending list.
