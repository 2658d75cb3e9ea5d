# Shifter latch pull-downs at the rated length

The latch pull-downs of both shifters had L = 0.45 um, while their drains swing to the full supply
(3.6 V at fast). The kit rates hv devices for 3.3 V at L = 0.6 um (NMOS), so they now have that
length.

At 8/0.6 um the select shifter's delay at sf_cold rose from 0.95 ns to 1.94 ns, since the pull-down
sees only vdd_logic on its gate and must overpower the latch's PMOS. Wider pull-downs alone made the
track shifter slower, because the shifter's own 1.2 V input inverter then drives more gate, so the
input inverter grew with them.

The first version gave both shifters 16/0.6 um pull-downs and an input inverter three times the inv_1
size. slot_slow then stopped at slow_cold with "timestep too small" on node vdd at 276 ns, during the
ready wait, at the same instant in three runs. It passed that instant with the previous shifters,
with three smaller versions of both shifters, and with the smaller select shifter beside the first
version's track shifter, which is the one kept:

| shifter | pull-downs | input inverter |
|---|---|---|
| level_shifter (select, reset, hold, bias) | 12/0.6 um, two fingers | two times inv_1 |
| level_shifter_strong (track) | 16/0.6 um, four fingers | three times inv_1 |

Block benches at each corner and crossing, delay and skew in ns, run with the headers of
benches/blocks/corner.py:

| bench | figure | tt | slow | fast | slow_cold | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|---|---|
| shifter_select | delay | 0.92 | 1.52 | 0.60 | 1.32 | 1.55 | 1.11 | 2.0 |
| shifter_select | skew | 0.18 | 0.28 | 0.13 | 0.18 | 0.14 | 0.26 | 0.5 |
| shifter_track | delay | 1.25 | 1.98 | 0.86 | 1.48 | 1.34 | 1.62 | 2.0 |
| shifter_track | skew | 0.14 | 0.21 | 0.10 | 0.15 | 0.11 | 0.20 | 0.5 |

Before the change the select shifter read 0.95 ns at sf_cold (doc/crossings.md), and the track shifter
1.92 ns at slow and 1.18 ns at tt in a run of the previous file with the same bench. The track shifter
at slow meets its 2.0 ns budget by 0.02 ns. Its edge starts the hold slot, which waits a whole slot for
it, so no settling depends on it. shifter_power, run with the three-times version of both shifters,
kept every output at 0 V with vdd_logic absent, as before.
