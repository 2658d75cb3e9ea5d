# Crossings

The corners of the sign-off run are tt, slow, fast and slow_cold. Before those count as closed, each
block's shortest bench runs once, outside CI, at the crossings that the specification's ranges allow.
The crossing headers are written by benches/blocks/corner.py and each figure below comes from the
block bench on the schematic, `make block BENCH=<bench> CORNER=<crossing>` or, where the note under
the table says so, the same deck through a scratch wrapper.

| crossing | devices | passives | temperature | vdd | vdd_logic | what it stresses |
|---|---|---|---|---|---|---|
| sf_cold | sf | typical | -40 C | 3.6 V | 1.08 V | shifter pull-down against a strong latch |
| fs_hot | fs | typical | 125 C | 3.0 V | 1.32 V | shifter skew, weak PMOS |
| ff_hot | ff | typical | 125 C | 3.0 V | 1.08 V | leakage and the drift of a held sample |
| ss_bcs | ss | bcs | 27 C | 3.3 V | 1.2 V | slow devices with small Miller and storage capacitors |
| ff_wcs | ff | wcs | 27 C | 3.3 V | 1.2 V | fast devices with large capacitors |

| figure | bench | limit | sf_cold | fs_hot | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| phase margin, worst over levels and modes (deg) | core_loop | 55 limit, 60 target | 59.9 | 56.4 | 56.0 | 55.3 | 61.5 |
| 0.5% settling up, fast mode (ns) | core_step | 17.5 | 9.5 | 10.7 | 10.4 | 8.9 | 10.6 |
| 0.5% settling down, fast mode (ns) | core_step | 17.5 | 10.8 | 12.4 | 11.7 | 10.7 | 12.4 |
| 0.5% settling up, slow mode (ns) | core_step | 35 | 12.9 | 17.8 | 16.8 | 13.8 | 15.9 |
| 0.5% settling down, slow mode (ns) | core_step | 35 | 16.0 | 19.4 | 18.5 | 16.0 | 18.4 |
| select shifter delay (ns) | shifter_select | 2.0 | 0.95 | 1.03 | 1.01 | 0.97 | 0.72 |
| select shifter skew (ns) | shifter_select | 0.5 | 0.14 | 0.26 | 0.23 | 0.20 | 0.16 |
| shifter static current (uA) | shifter_select | 1 (aim) | 0.59 | 0.22 | 0.24 | 0.35 | 0.40 |
| track shifter delay (ns) | shifter_track | 2.0 | 1.24 | 1.52 | 1.46 | 1.36 | 1.04 |
| track shifter skew (ns) | shifter_track | 0.5 | 0.11 | 0.20 | 0.18 | 0.16 | 0.13 |
| write injection, level-dependent part (mV) | storage_cell | 2.6 | 0.19 | 0.05 | 0.02 | 0.12 | 0.11 |

The core rows are from the driver core after the slot-error fix (slot-error-slow-cold.md), run on
commit e5ed233 with the same decks and headers through a scratch wrapper, not `make block`. The
shifter and storage rows are from the earlier runs, since those blocks did not change. Every figure of the table meets its limit, but the phase margin only just: 55.3 deg at ss_bcs
(slow devices with the small capacitors of the bcs corner) over the three levels, and the core_loop
fine scan of vmid - 0.3 V to vmid + 0.3 V finds 54.7 deg there, below the 55 deg limit. Before the
fix the same crossing gave 58.5 deg. Raising the class-AB replicas from 1/125 to 1/140 gave 56.4 deg
in the scan at ss_bcs and 58.2 deg at the fast corner in a scratch run, but drew 0.34 mA more at tt in the
step bench at -FS, which would leave the supply row about 3% of margin, and was not taken.

## Not run yet

- The sequencer's timing bench and the bias generator at the crossings.
- The power-up with vdd before vdd_logic at the crossings. At tt it is the shifter_power block bench:
  out stays at 0 V and out_b at vdd with vdd_logic absent.
- The held-sample leak at ff_hot is in storage-design.md (storage_leak, 0.11 mV over 1 us).
