# Junction of the P pair's n-wells

The P input pair, its two dummies and the current switch sit in n-wells of their own, each tied to tail_p, since the pair's bulk is on its common source. Magic's extraction rules for the kit give an n-well no capacitance, so the netlist of the drawn core that every port bench simulates carries no well-to-substrate junction on tail_p. In Magic's extraction of commit 80a03a2, tail_p has 10.5 fF of wiring to vss and nothing else.

## Wells on signal nodes

`layout/wells.py measure build/layout/driver_core.gds` merges the NWell layer (31/0) of the GDS and gives each well the bulk net of the PMOS devices whose diffusion lies in it, as layout/driver_core.tcl lists them. A well with no listed PMOS, or with two bulk nets, stops the script. On the drawing of 80a03a2, every well that is not on vdd is on tail_p.

| wells | devices | area (um2) | perimeter (um) |
|---|---|---|---|
| 10 | xpair_p_plus_1 to 4, xpair_p_minus_1 to 4, xdummy_p_1, xdummy_p_2 | 42.04 each | 27.56 each |
| 1 | xswitch | 67.94 | 33.04 |
| 11 on tail_p | | 488.37 | 308.64 |

The kit models this junction with the ddnwpsub subcircuit (diodes.lib), from the area and perimeter of one well. At zero bias it gives 70.1 aF/um2 of area, 471 aF/um of edge and 5.6 fF of corners a well. That is 241 fF for the eleven wells, so the corners must be counted once a well and not once for the total. With reverse bias, from an AC run of the eleven ddnwpsub instances alone with the kit's dio_tt library:

| reverse bias (V) | 27 C (fF) | -40 C (fF) | 125 C (fF) |
|---|---|---|---|
| 0 | 241 | 216 | 280 |
| 1.0 | 176 | 166 | 169 |
| 1.5 | 162 | 154 | 154 |
| 2.0 | 151 | 145 | 143 |
| 2.5 | 144 | 138 | 136 |
| 3.0 | 137 | 132 | 129 |
| 3.5 | 132 | 127 | 124 |

tail_p sits one source-gate voltage above the pair's input, so over the input range it carries 125 to 165 fF. Without the junction it carries 10.5 fF.

## What signoff accepts

We tried to carry the junction in the netlist that signoff simulates, as the project's own extraction (`extracted = "path"` in the driver core's [[cell]]), with `signoff extract` on a copy of signoff/arkod.toml.

| own extraction | signoff extract |
|---|---|
| Magic's netlist unchanged | accepted ("extracted by the project") |
| eleven ddnwpsub instances on xinput_tail_p | refused: "ddnwpsub is not defined", also with diodes.lib in spice.include |
| the same, with the kit's ddnwpsub subcircuit in the file | refused: "douter is no kit device, resistor or capacitor" |
| one kit dantenna on xinput_tail_p | refused: "dantenna: 1 in the layout, 0 in the schematic" |
| one 150 fF capacitor from xinput_tail_p to vss | accepted |

The match thus takes no diode that the schematic does not have, and no D element at all. It takes a linear capacitor, but a linear capacitor does not follow the junction's bias. A fixed value would have to be chosen for one bias, and the slow-mode figure below shows that the junction moves the slot error in either direction, so neither end of the table is safe. The signed-off netlist therefore stays Magic's, and the junction is judged by an own check.

## Own check

`make wells` extracts the drawn core with `signoff extract signoff/driver_core.toml`, measures the wells from the GDS, and writes build/wells/driver_core.spice, Magic's netlist with one ddnwpsub instance a well (ab and pb from the drawing) and the kit's subcircuit copied in. signoff wants every subcircuit of a schematic defined in its files, so the copy must stay. ngspice then warns that ddnwpsub is defined twice and keeps the kit's, which is the same text. The script checks that the extracted bulk net carries as many PMOS fingers as the layout script puts on the well's net (28 on tail_p).

signoff simulates a given netlist for a cell when the cell has no layout and names that netlist as its schematic. `layout/wells.py config` writes build/wells/arkod_wells.toml, signoff/arkod.toml with the driver core's schematic set to the netlist and its layout set to "". On the noise bench at tt this route gave the same deck and 189.315 uV against 189.315 uV through the layout (`signoff sim signoff/arkod.toml noise --corner tt`). The target then runs slot_fast and slot_slow, two at once, at the corners where each is largest (WELLS_FAST_CORNER and WELLS_SLOW_CORNER, fast and slow_cold, see below), and fails unless both rows are met. `make wells-reference` runs the same benches on Magic's netlist by the same route.

## Figures

The runs are `signoff sim` of the configurations that `make wells` and `make wells-reference` write, in an export of commit 80a03a2 with layout/wells.py. CPU time is the log's total elapsed time.

| bench, corner | Magic's netlist (%) | with the junction (%) | limit (%) | CPU (s) |
|---|---|---|---|---|
| slot_fast, fast | 0.367767 | 0.372775 | 0.5 | 887 / 863 |
| slot_fast history_pct, fast | 0.15762 | 0.16671 | | |
| slot_slow, tt | 0.249786 | 0.116138 | 0.5 | 927 / 964 |
| slot_slow history_pct, tt | 0.10256 | 0.020144 | | |
| slot_slow, slow_cold | 0.238 (sign-off run) | 0.190073 | 0.5 | 1,136 |
| slot_slow, fast_hot | 0.216 (sign-off run) | 0.149113 | 0.5 | 988 |

The reference runs give exactly the figures of the sign-off run of fd08e6a, whose slot benches, core and layout equal those of 80a03a2.

In fast mode the junction adds 0.005% of full scale at fast, 4% of the margin. In slow mode it lowers the figure at every corner run, by 0.134% at tt, 0.048% at slow_cold and 0.067% at fast_hot. At tt the falling change improves from 0.250% to 0.116%, the rising one goes from -0.033% to +0.073%, and the history drops from 0.103% to 0.020%. The tail current is half in slow mode, so the charge that tail_p takes in a full-scale change is a larger share of it. With the junction, slow_cold and not tt is the worst slow-mode corner of those run, so `make wells` runs slot_slow there. The slow corner (0.210% in the sign-off run) has not run with the junction.

## Open items

- signoff/pending needs a 'tool:' row of the project's own for the well capacitance, since no sign-off row fails on it. For example `well_junction  tool: Magic's extraction rules for ihp-sg13g2 give n-wells no capacitance, and an own extraction with the kit's ddnwpsub is refused; make wells runs the slot benches with the junction (doc/notes/pair-well-junction.md)`.
- The bias generator and the core are changing, so the figures above must be run again with `make wells` on the next commit.

## On the longer mirrors

`make wells` on the circuits of commit 961e1f2, run in the checkout before the commit (the longer mirrors, 1.0 pF Miller capacitors and the bias generator
with its switches in the outputs), the two benches at once:

| bench, corner | with the junction (%) | limit (%) | CPU (s) |
|---|---|---|---|
| slot_fast, fast | 0.378504 | 0.5 | 955 |
| slot_fast history_pct, fast | 0.16095 | | |
| slot_slow, slow_cold | 0.196488 | 0.5 | 1,132 |
| slot_slow history_pct, slow_cold | 0.087237 | | |

Without the junction, slot_slow at tt gave 0.251193% on the same circuit (`signoff sim signoff/arkod.toml
slot_slow --corner tt`); the sign-off run of that commit gives the rest (README).
