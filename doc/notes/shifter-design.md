# Level shifters

## Design

The shifter is a cross-coupled hv PMOS latch with wide hv NMOS pull-downs. The input comes from a kit cell on vdd_logic, and an lv inverter inside the shifter makes its complement. The pull-downs are 8 um wide at L = 0.45 um because their gates see only vdd_logic, and the latch pull-ups are 1/0.5 um so that the pull-down still wins at sf, -40 C and 3.6 V with vdd_logic at 1.08 V.

Both outputs are taken from latch node x. out_b follows x through two inverters and out through three, and the two final inverters are identical and carry equal loads (each drives one switch gate and the opposite dummy gate). The extra phase inverter is small, so the skew stays below 0.3 ns.

A ratioed detector (0.3/80 um hv PMOS against a 1/1 um hv NMOS on vdd_logic) raises node absent while vdd_logic is missing. absent pulls y low, so x is high, out is low and out_b is high, and every switch is off. When vdd_logic is up the detector draws about 0.2 to 0.6 uA, which is the shifter's whole static current.

level_shifter_strong has the same latch and detector and a tapered output chain (1.5/3, 4/10, 16/40 um) for the track lines, which carry the write switches of 32 cells and about 100 fF of wire each. Its phase inverter sits in the out_b path.

| subcircuit | ports in order | used for |
|---|---|---|
| level_shifter | in out out_b vdd vdd_logic vss | selects, bus_reset, and at the top level core_hold, bias_slow, bias_enable |
| level_shifter_strong | in out out_b vdd vdd_logic vss | track |

## Results

Delay is from the input at vdd_logic/2 to each output at vdd/2, the worst of both edges and both outputs. Skew is the larger of the rising-edge and falling-edge differences between out and out_b. The crossings are sf at -40 C, 3.6 V, 1.08 V, fs at 125 C, 3.0 V, 1.32 V and ff at 125 C, 3.0 V, 1.08 V.

| corner | select delay (ns) | select skew (ns) | track delay (ns) | track skew (ns) | static (uA) |
|---|---|---|---|---|---|
| tt | 0.83 | 0.18 | 1.18 | 0.14 | 0.37 |
| slow | 1.39 | 0.28 | 1.92 | 0.21 | 0.21 |
| fast | 0.55 | 0.13 | 0.81 | 0.10 | 0.61 |
| slow_cold | 1.06 | 0.18 | 1.41 | 0.15 | 0.35 |
| sf | 0.95 | 0.14 | 1.24 | 0.11 | 0.59 |
| fs | 1.03 | 0.26 | 1.52 | 0.20 | 0.22 |
| ff, 125 C | 1.01 | 0.23 | 1.46 | 0.18 | 0.24 |

The select figures come from shifter_select (one cell's read switch and dummies as load) and the track figures from shifter_track (32 cells). The reset shifter, loaded by the reset switch inside storage_array, reaches 1.40 ns and 0.25 ns of skew at slow. The track shifter has only 0.08 ns of margin at the slow corner.

shifter_power ramps vdd over 1 us with vdd_logic at 0, brings vdd_logic up at 2 us with the input low, asserts the input at 3 us and removes vdd_logic at 4 us. At every corner and crossing out rises to at most 0.6 V during the vdd ramp (the devices are not yet on), is at 0 V with out_b at vdd while vdd_logic is missing, and returns to 0 V when vdd_logic is removed. The current from vdd with vdd_logic missing is below 10 nA.

## Runs

| deck | CPU at one corner |
|---|---|
| shifter_select | 1.6 to 1.8 s |
| shifter_track | 8 to 12 s |
| shifter_power | 0.9 to 1.7 s |
