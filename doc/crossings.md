# Crossings

The corners of the sign-off run are tt, slow, fast and slow_cold. Before those count as closed, each
block's shortest bench runs once, outside CI, at the crossings that the specification's ranges allow.
The crossing headers are written by benches/blocks/corner.py and each figure below comes from
`make block BENCH=<bench> CORNER=<crossing>` on the schematic.

| crossing | devices | passives | temperature | vdd | vdd_logic | what it stresses |
|---|---|---|---|---|---|---|
| sf_cold | sf | typical | -40 C | 3.6 V | 1.08 V | shifter pull-down against a strong latch |
| fs_hot | fs | typical | 125 C | 3.0 V | 1.32 V | shifter skew, weak PMOS |
| ff_hot | ff | typical | 125 C | 3.0 V | 1.08 V | leakage and the drift of a held sample |
| ss_bcs | ss | bcs | 27 C | 3.3 V | 1.2 V | slow devices with small Miller and storage capacitors |
| ff_wcs | ff | wcs | 27 C | 3.3 V | 1.2 V | fast devices with large capacitors |

| figure | bench | limit | sf_cold | fs_hot | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| phase margin, worst over levels and modes (deg) | core_loop | 55 limit, 60 target | 63.0 | 61.3 | 61.5 | 58.5 | 64.9 |
| 0.5% settling up, fast mode (ns) | core_step | 17.5 | 8.7 | 10.9 | 10.4 | 8.4 | 9.7 |
| 0.5% settling down, fast mode (ns) | core_step | 17.5 | 11.8 | 13.5 | 13.0 | 11.4 | 13.0 |
| 0.5% settling up, slow mode (ns) | core_step | 35 | 17.1 | 17.3 | 16.2 | 13.1 | 12.4 |
| 0.5% settling down, slow mode (ns) | core_step | 35 | 19.7 | 20.9 | 20.5 | 18.4 | 20.8 |
| select shifter delay (ns) | shifter_select | 2.0 | 0.95 | 1.03 | 1.01 | 0.97 | 0.72 |
| select shifter skew (ns) | shifter_select | 0.5 | 0.14 | 0.26 | 0.23 | 0.20 | 0.16 |
| shifter static current (uA) | shifter_select | 1 (aim) | 0.59 | 0.22 | 0.24 | 0.35 | 0.40 |
| track shifter delay (ns) | shifter_track | 2.0 | 1.24 | 1.52 | 1.46 | 1.36 | 1.04 |
| track shifter skew (ns) | shifter_track | 0.5 | 0.11 | 0.20 | 0.18 | 0.16 | 0.13 |
| write injection, level-dependent part (mV) | storage_cell | 2.6 | 0.19 | 0.05 | 0.02 | 0.12 | 0.11 |

Every figure meets its limit at every crossing. The tightest is the phase margin at ss_bcs (slow
devices with the small capacitors of the bcs corner): 58.5 deg against the 55 deg limit, and below the
60 deg that the plan aims for.

## Not run yet

- The sequencer's timing bench and the bias generator at the crossings.
- The power-up with vdd before vdd_logic at the crossings. At tt it is the shifter_power block bench:
  out stays at 0 V and out_b at vdd with vdd_logic absent.
- The held-sample leak at ff_hot is in storage-design.md (storage_leak, 0.11 mV over 1 us).
