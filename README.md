# Arkod

Arkod is the analog readout port of a strip-sensor readout chip for an industrial X-ray line scanner, on IHP SG13G2. It holds 32 samples on 4 pF MIM capacitors and drives them off chip one after another, one every 28.1 ns slot of the 35.6 MHz clock, into 5 pF in parallel with 2 kOhm to mid-supply. The driver is a rail-to-rail class-AB follower with floating class-AB control. A mode pin halves the rate and every bias current for slow belts. The analog side runs on sg13_hv devices from 3.0 to 3.6 V and -40 to 125 C, the readout sequencer on sg13g2_stdcell cells at 1.08 to 1.32 V.

```
 in[k] --[write TG]--+-- Cs 4 pF                          storage_cell x32
           track     |
                 [read TG] <-- select[k] <-- level_shifter <--+
                     |                                         |
 vmid pad -R- Cres --[reset TG]-- bus                    sequencer (1.2 V)
                     bus_reset     |                     clk reset_n start
        +--------------------------+-------------+       mode enable
        | driver_core, unity-gain follower        |       -> busy ready
        |  in+ = bus, in- = out (vmid in hold)    |
        |  input_stage    N and P pairs           |
        |  summing_stage  folded cascode          |
        |  output_stage   floating class AB       |
        +--------------------------+--------------+
                                   out --- 5 pF || 2 kOhm --- board mid-supply
 iref -- bias_generator (enable, half bias) -- four bias currents to the core
```

## Ports

| port | kind | range | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_logic | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| vmid | analog in | vdd/2, 500 Ohm or less, 100 nF on the board | mid-supply reference of the bus reset |
| iref | analog in | 10 uA into the port, 20 pF or less on the pin | reference current of the bias generator; the pin stays at its stack's voltage (1.77 to 2.13 V over the corners) while enabled, disabled and in either mode |
| in0 to in31 | analog in | vmid +- 1.3 V, 500 Ohm or less | samples, tracked while the port is idle |
| out | analog out | vmid +- 1.3 V x gain | port output |
| clk | logic in | 35.6 MHz | slot clock |
| reset_n | logic in | | asynchronous reset of the sequencer |
| start | logic in | | starts a frame when ready |
| mode | logic in | | 0 fast, 1 slow (half rate, half bias) |
| enable | logic in | | 1 switches on the bias generator's four outputs; its reference stack conducts in every state |
| busy | logic out | | high during the 32 read slots |
| ready | logic out | | high once the bias has settled after enable or a mode change |

Every gate that swings rail to rail uses L = 0.6 um (NMOS) or 0.5 um (PMOS), the lengths for which the kit rates 3.3 V. The specification's 3.6 V lies above that rating.

## Results

Each cell gives the schematic's figure, then the extracted core's. Every port bench simulates the
drawn driver core's extracted netlist (Magic's wiring capacitance with the drawn devices); the other
blocks are schematics. Schematic: the sign-off run of commit 32d8f5c, with estimated wire loads in the
driver core (57.5 minutes, alone on the machine). Extracted: the sign-off run of commit fd08e6a in a
clean clone (`time bash .ci/run` with an empty HOME, exit 0, 76.5 minutes of wall time and 542.8
CPU-minutes on 8 cores, SIGNOFF OPEN for signoff/arkod.toml with every failed row on the pending list,
SIGNOFF PASS for signoff/driver_core.toml), alone on the machine. The corners are tt (3.3 V, 27 C),
slow (ss, 3.0 V, 125 C, wcs), fast (ff, 3.6 V, -40 C, bcs), slow_cold (ss, 3.0 V, -40 C, wcs) and
fast_hot (ff, 3.0 V, 125 C, wcs).

| row | limit | tt | slow | fast | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| function_fast, wrong slots | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| function_slow, wrong slots | 0 | 0 / 0 | | | | | met (tt only) |
| supply_fast (mA) | 3.2 | 2.90 / 2.92 | | | | | met (tt only) |
| supply_slow (mA) | 1.8 | 1.58 / 1.59 | | | | | met (tt only) |
| slot_error_fast (% FS) | 0.5 | 0.174 / 0.222 | 0.213 / 0.213 | 0.287 / 0.368 | 0.156 / 0.167 | 0.125 / 0.170 | met |
| slot_error_slow (% FS) | 0.5 | 0.277 / 0.250 | 0.177 / 0.210 | 0.240 / 0.159 | 0.210 / 0.238 | 0.202 / 0.216 | met |
| linearity (% FS) | 0.5 | 0.248 / 0.205 | 0.175 / 0.160 | 0.305 / 0.261 | 0.205 / 0.174 | 0.181 / 0.151 | met |
| gain, stretch | 0.8 to 1.0 | 0.899 / 0.886 | 0.905 / 0.893 | 0.891 / 0.877 | 0.907 / 0.895 | 0.905 / 0.893 | reported |
| offset_sigma (mV), 30 samples, mid-scale | 4 | 3.77 / 3.28 | | | | | met (tt only) |
| offset_sigma_bottom, offset_sigma_top (mV), 30 samples | 4 | 2.54, 2.32 / 2.87, 2.83 | | | | | met (tt only); longer mirrors, `signoff sim` runs on 961e1f2's circuits, not yet a sign-off run |
| phase_margin (deg), nine levels, both modes | 55 | 64.4 / 64.4 | 66.3 / 65.8 | 61.3 / 61.8 | 64.6 / 64.4 | 66.8 / 66.6 | met |
| enable_settling (ns), bench's source on a bare pin | 1000 | 186.5 / 208.5 | 210.5 / 229.5 | 161.5 / 180.5 | 222.5 / 245.5 | 201.5 / 219.5 | the row's condition now names 20 pF on the pin, not yet in the bench |
| noise, stretch (uV) | 300 | 210 / 189 | 231 / 212 | 196 / 174 | 184 / 163 | 225 / 208 | an estimate from .noise |
| slot_error_fast_stretch (% FS) | 0.1 | 0.174 / 0.222 | 0.213 / 0.213 | 0.287 / 0.368 | 0.156 / 0.167 | 0.125 / 0.170 | missed |
| model_agreement (%) | 0.2 | - / 0.064 | - / 0.058 | - / 0.036 | - / 0.078 | - / 0.101 | met, extracted |
| core_phase_margin (deg), signoff/driver_core.toml | 55 | - / 64.4 | - / 65.8 | - / 61.8 | - / 64.4 | - / 66.6 | met, extracted |
| sequencer_bench, sequencer_reset, sequencer_routing, sequencer_slack | | | | | | | not built |

The differences between the two columns larger than a tenth of a row's margin are findings of the
review of the drawn core in doc/design_review.rst, with their causes. In short: at fast the slot error
rose by 0.081% of full scale with the wiring capacitance of the folding nodes, the mirror and cascode
gate lines and the input pairs' gates, all 110 to 210 fF against the schematic's 30 fF estimates;
linearity and the slow-mode slot error fell, and offset_sigma fell with one mismatch draw a finger.

- The whole-port decks run at reltol 1e-3. On commit b0fc46d the slot figures within 0.1% of the 0.3%
  aim ran again at reltol 1e-4 (`signoff sim` with the deck's reltol line removed, in a copy of the
  commit): slot_fast at fast 0.287% against 0.290%, slot_slow at tt 0.286% against 0.284%, slot_slow at
  fast 0.238% against 0.242%. No slot figure has run at reltol 1e-4 on the extracted core; slot_fast at
  fast (0.368%) lies within 0.1% of the 0.3% aim.
- The slot benches pace their time step by a window around each slot edge and let it grow in the 1 us
  holds (doc/notes/benches-cpu-time.md). At tt on commit 32d8f5c that moved error_pct by 0.0002% of
  full scale in each mode against the 0.5 ns step limit, and took about a third off each run.
- Offset on the longer mirrors of 961e1f2 (doc/notes/core-offset.md, fifth iteration), input-referred
  sigma in mV over seeds 1 to 30 at tt, `signoff sim signoff/arkod.toml offset --corner tt --samples 30`
  on the schematic core (a copy of the configuration with the core's layout set to "") and on the
  extracted core: mid-scale 1.76 / 2.25, bottom 2.54 / 2.87, top 2.32 / 2.83. The two netlists hold
  different instances, so the same seeds draw different numbers, and a 30-sample sigma carries about
  +-25% at 95%; the extracted core of 80a03a2 had read 3.29, 4.32 and 4.18 mV (review finding O1).
- `make offset100 MISMATCH_JOBS=4` on 961e1f2's circuits, extracted core, seeds 1 to 100: mid-scale
  2.15 mV (95% interval 1.89 to 2.50), bottom 2.88 mV (2.53 to 3.34), top 2.63 mV (2.31 to 3.05);
  78 to 125 s a sample. The top's mean is -10.0 mV in every draw: the line through +0.6 and +1.25 V is
  steeper than the mid-scale gain, the bend that linearity bounds.
- On the schematic of 32d8f5c linearity was worst at fast (0.305%), a bow over the whole range, largest
  at level 12 of 32. On the extracted core it is 0.261% there (review finding D3). The port's linearity
  bench also ran at the five crossings and at sf, 125 C, 3.0 V on the schematic, 0.264% or less
  (doc/crossings.md).
- The static benches' run-time levers of fd08e6a (doc/notes/static-benches-cpu.md) and the
  reservoir's inner node started at mid-supply moved the figures from the run of a901323 by about
  0.005% of full scale at most (linearity at slow, 0.155 to 0.160%, 0.0042% of it the levers'), the
  30-sample offset_sigma from 3.27 to 3.28 mV, and phase_margin at fast by 0.0013 deg, the largest
  change of its 18 cases (doc/notes/static-benches-cpu.md).
- The saturation margin aim before layout (100 mV), missed on the schematic, stands in signoff/pending
  as core_margin_aims; the linearity and offset_sigma aims are met on the extracted core.

Other figures that the benches print, from the run of fd08e6a on the extracted core (fast mode, worst
over the frame; the schematic's, from the run of 32d8f5c, in brackets):

| figure | tt | slow | fast | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|---|
| slot_fast history_pct (% FS) | 0.127 (0.127) | 0.086 (0.078) | 0.158 (0.184) | 0.060 (0.063) | 0.146 (0.137) | below 0.1 |
| slot_slow history_pct (% FS) | 0.103 (0.115) | 0.111 (0.118) | 0.072 (0.097) | 0.088 (0.093) | 0.113 (0.136) | below 0.1 |
| frame gain | 0.884 (0.897) | 0.892 (0.904) | 0.875 (0.889) | 0.893 (0.905) | 0.892 (0.904) | 0.89 or more |
| frame worst slot error (% FS) | 0.098 (0.118) | 0.087 (0.094) | 0.134 (0.154) | 0.089 (0.105) | 0.074 (0.094) | |
| select_delay_ns, slot edge to select at its switch | 3.72 (3.72) | 5.99 (5.99) | 2.49 (2.48) | 5.52 (5.55) | 4.18 (4.19) | 6.6 or less |
| reset_width_ns at the switch, least and most | 2.49 / 2.53 | 3.89 / 3.98 | 1.72 / 1.75 | 3.18 / 3.23 | 2.86 / 2.94 | 1.5 or more fast, 3.5 or less slow |
| window_ns, slot edge to the next reset at its switch | 29.04 (29.04) | 29.67 (29.67) | 28.71 (28.71) | 29.67 (29.67) | 29.19 (29.19) | 29.0 or more |
| loop crossover, fast mode, low and mid level (MHz) | 71 / 93 (72 / 95) | 44 / 69 (45 / 70) | 95 / 120 (96 / 123) | 70 / 93 (71 / 95) | 45 / 73 (47 / 74) | 120 or more at slow |

The frame gain fell by about 0.013 with the drawn wiring on inp, the in+ gate's side of the bus's
charge sharing. The history figure doubled with the wider input pairs, whose in+ gate charge it is. The plan's targets
missed here bind no row of the specification and are listed in signoff/pending as plan_timing.

A random frame at tt, plotted by measure/plot_frame.py from `make frame PYTHON=/usr/bin/python3` on
commit 32d8f5c in a fresh copy with an empty HOME (0 wrong slots, worst slot 0.118% of full scale, gain
0.897, 2.90 mA):

![random frame at tt](doc/frame_fast_tt.png)

Time of each bench run in the sign-off run of commit fd08e6a on the extracted core, in seconds, as
each deck's `rusage all` prints it, beside the sign-off run of commit a901323 in the last column.
This ngspice prints elapsed time and no CPU time; each run is one thread and signoff ran at most
eight at once on the 8 cores, beside the driver core's configuration on one more, so each figure is
about the CPU time that its run kept one core busy. The model bench's figure is CPU time, the
command's and its ngspice runs' (model.cpu_s, from getrusage).

| bench | tt | slow | fast | slow_cold | fast_hot | all corners | a901323, all corners |
|---|---|---|---|---|---|---|---|
| frame_fast | 2,054 | 1,981 | 2,085 | 2,117 | 1,852 | 10,089 | 11,843 |
| frame_slow | 2,391 | | | | | 2,391 | 2,825 |
| slot_fast | 1,093 | 1,038 | 1,137 | 1,132 | 975 | 5,374 | 5,627 |
| slot_slow | 1,229 | 1,240 | 1,311 | 1,178 | 1,097 | 6,055 | 5,925 |
| linearity | 346 | 306 | 389 | 344 | 296 | 1,680 | 3,313 |
| offset, each of 30 samples at tt | 55 to 73 | | | | | 1,907 | 5,346 |
| stability | 81 | 62 | 68 | 82 | 54 | 346 | 841 |
| startup | 192 | 187 | 215 | 217 | 182 | 994 | 1,113 |
| noise | 14 | 12 | 14 | 23 | 12 | 74 | over 1,315, two corners past the time-out |
| model (CPU) | 613 | 622 | 682 | 737 | 576 | 3,229 | not in that run |
| core_loop, signoff/driver_core.toml | 93 | 77 | 90 | 104 | 53 | 415 | |
| fault_circuit_model: stability | 131 | 54 | 77 | 77 | 74 | 414 | |
| fault_circuit: core_loop, signoff/driver_core.toml | 89 | 74 | 191 | 174 | 55 | 584 | |

The whole run took 542.8 CPU-minutes (`time` of `.ci/run`: user 541.8, sys 0.9) in 76.5 minutes of
wall time, against 630 and 92.8 for a901323 without the model bench. That is over the 400
CPU-minutes and 60 minutes aimed at, and over the plan's 450 and 70 for the whole run with the
sequencer's flow; it stays in signoff/pending as ci_wall_time, with the attempts. The frame and slot
benches took 399 minutes by the table, the model 54, the static benches 83, core_loop 7 and
the two faults' runs 17. The table sums to 559
minutes, more than `time`'s 543, since each figure is elapsed time and runs now and then waited for
a core. signoff starts the rows in the lock's order, so frame_fast and frame_slow began 32 to 34
minutes into the run and ran 34 to 40 minutes to its end. signoff/driver_core.toml ran on one core
beside it for 21 minutes: DRC in 195 s, extraction and LVS in 6 s, core_loop at five corners, then
its two faults.

Every transient bench starts from a power-up with `uic` and runs as fast at -40 C as at 27 C
(doc/notes/cold-corner-cpu.md). noise and stability need a DC operating point; they start it with gmin
stepping, since ngspice's plain first solve leaves the sparse solver a costly ordering at -40 C
(doc/notes/static-benches-cpu.md).

## Port model

The Python model in model/ follows the read path one effect at a time (model/port.py): the write
switch's charge left on the cell, the read switch's charge, the charge sharing of the cell with the bus
and the in+ gate (each a capacitance against its level), the bus reset's remainder, the charge that
in+ still draws after the reset opens because its pairs come from the previous slot, the output's move
toward vmid while the hold opens the loop, the follower's static transfer (its offset and its bend at
the ends of the range), and slew then two-pole settling. The noise figure is an estimate: the core's
integrated .noise with the sampled kT/C of the cell and of the bus reset added, because ngspice has no
periodic noise analysis.

The `model` bench in signoff/arkod.toml is a command (model/bench.py). At each corner it runs six decks
of benches/model/ through signoff's header and netlist, with the driver core extracted:

| deck | what it runs | parameters |
|---|---|---|
| sequencer | the synthesised sequencer alone, one fast-mode frame to read slot 1 | reset, hold and select edges of a slot |
| cell | one storage cell with its shifters at seven levels | Cs against level, write error, read charge, select delay |
| bus | the storage array without the core | bus capacitance against level, reset remainder |
| core | core and bias generator as a follower, DC sweep, loop gain at five levels (three in slow mode), .noise | static transfer, crossover and phase margin, noise |
| core_step | core, bias generator, the array's reservoir and bus reset and five storage cells, read from an idle port in slots of each mode at the sequencer's edges with the slot bench's levels, then a ramp | output at the bus edge after a hold, slew rates, delay, in+ charge and its memory |
| slot_fast | the read path at the sequencer's timing, cells -FS, +FS, +FS held 1 us, -FS, -FS held 1 us | the transistors' slot error, judged as slot_fast judges it |

It then writes parameters.json in the run folder, runs the model on the slot bench's sequence, and
prints model.delta_pct, the larger of the two full-scale changes' differences from the transistors'
slot error at 20 ns in fast mode at that corner (delta_up_pct and delta_down_pct; the model_agreement
row, at most 0.2 %). It also runs 1,000 random frames a mode from seed 2026, each from an idle port,
and the linearity bench's 32 levels.

Figures of the model bench in the sign-off run of commit fd08e6a (the README's Results), the same to
the digits shown as `signoff sim signoff/arkod.toml model --corner C -j 1` gave, one run a corner,
on the working tree over commit 95d5747 before that commit:

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| up change: model / transistors (%) | -0.031 / +0.032 | +0.119 / +0.102 | -0.077 / -0.041 | -0.002 / +0.076 | +0.018 / +0.119 |
| down change: model / transistors (%) | +0.218 / +0.227 | +0.151 / +0.209 | +0.330 / +0.367 | +0.115 / +0.176 | +0.208 / +0.169 |
| model_agreement, delta_pct (%, at most 0.2) | 0.064 | 0.058 | 0.036 | 0.078 | 0.101 |
| random frames, fast mode: worst slot / 99th percentile of a slot (%) | 0.220 / 0.178 | 0.150 / 0.103 | 0.335 / 0.274 | 0.116 / 0.092 | 0.209 / 0.156 |
| random frames, slow mode: worst slot / 99th percentile of a slot (%) | 0.180 / 0.146 | 0.224 / 0.181 | 0.086 / 0.068 | 0.189 / 0.153 | 0.213 / 0.173 |
| linearity, fast mode (%), beside the linearity bench's | 0.267 / 0.205 | 0.257 / 0.160 | 0.294 / 0.261 | 0.256 / 0.174 | 0.248 / 0.151 |
| noise estimate (uV) | 185 | 206 | 171 | 158 | 203 |
| bench CPU (s), model.cpu_s, eight runs at once | 613 | 622 | 682 | 737 | 576 |
| bench CPU (s), signoff sim runs over 95d5747 | 500 | 494 | 516 | 609 | 458 |

model_agreement is met at every corner, and each change is within 0.1 % but for the up change at
fast_hot (0.101 %). The linearity bench's figures are those of the same run. The bench took 576 to
737 s of CPU a corner there, and 458 to 609 s in the runs of its own, over the 400 s aimed at; the
sequencer deck is 210 to 302 s of it (doc/notes/port-model.md, with each deck's time and the earlier
attempt).
Longer records: `make model_record CORNER=C` runs the bench, then 20,000 frames a mode on its parameters.
On the parameters of the tt run above (`python3 -m model.record parameters.json --frames 20000`), the
worst slot of 640,000 was 0.220 % in fast mode and 0.180 % in slow mode, the 99th percentile of a slot
0.179 % and 0.147 %, and 9.8 % and 6.2 % of slots were over 0.1 %.
The planted fault fault_circuit_model (tests/faults/miller_side.patch, both Miller capacitors written
and drawn 19.9 um square for 24.9 um) is caught by phase_margin in the sign-off run of fd08e6a:
48.0, 50.6, 43.6, 47.9 and 51.9 deg at tt, slow, fast, slow_cold and fast_hot against 55. At tt it moves the model's crossover at mid-scale from
93 to 135 MHz and its margin from 66.0 to 49.9 deg, its fast-mode slew rates from 347 / 325 to
943 / 850 V/us, its down change from 0.218 to 0.199 % (transistors 0.227 to 0.192 %) and its noise
estimate from 185 to 238 uV (`signoff sim ... model --corner tt -j 1` in a worktree with the patch
applied and built).

## Layout of the driver core

The driver core (input, summing and output stages with the inverting-input switches) is drawn by one
Magic Tcl script, layout/driver_core.tcl, from the kit's sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim
generators; `make layout` writes build/layout/driver_core.gds (never committed) in about 3 seconds.
signoff/driver_core.toml holds its checks: the kit's KLayout DRC, Magic's extraction matched to the
schematic by netgen, and core_phase_margin, the core as the port's follower fed by the bias generator's
schematic, on the extracted netlist at every corner. Every port bench of signoff/arkod.toml simulates
that extracted netlist in place of the schematic. The plan, the matching and the failures met while
drawing it are in doc/notes/driver-core-layout.md.

- Input pairs common-centroid (ABBA ABBA) with a dummy at each end, tied to vss (N) or to the well (P).
- Each mirror and its cascodes interdigitated, each replica of the class-AB and floating-source bias
  beside the device that it copies.
- The two Miller capacitors side by side, each 24.9 um square, bottom plates on out.
- The input stage's two rows and their channels inside a substrate ring of their own.
- Every port labelled on its track in the top cell.

Rows of devices over channels of Metal3 tracks; drops on Metal4, risers on Metal5 at the left. Plot of
build/layout/driver_core.gds by `make layout-png` (layout/plot.py), 299 by 211 um:

![driver core layout](doc/driver_core_layout.png)

## Set-up and use

The project needs the machine's ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow unless set), KLayout and IHP SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's module in `$PYTHON_EXE` (for the layout's EXTBlock layer), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run          # installs what is used, builds from source, runs the tests and signoff (76.5 minutes, 543 CPU-minutes on 8 cores, run of fd08e6a)
make frame            # installs the Python packages, builds, then a random frame on transistors at typical (about 28 minutes), PNG in build/
```

`make frame` is `signoff sim signoff/arkod.toml frame_fast --corner tt` and a plot. That run took
1,622 s in a run of its own on commit 95d5747, and frame_fast at tt took 2,054 s in the sign-off run of fd08e6a
beside seven other runs; the set-up and build before the benches took 36 s in that run.

Runs outside CI, each writing under build/:

| command | what it runs | time on this machine |
|---|---|---|
| `make layout` | the driver core's GDS from layout/driver_core.tcl (part of `make build`) | 3 seconds |
| `make layout-png` | doc/driver_core_layout.png from that GDS | seconds |
| `make block BENCH=core_loop CORNER=fast` | one block bench of benches/blocks/ at one corner or crossing, on the core's schematic | seconds to 35 minutes |
| `make crossings` | every block bench at the five crossings of doc/crossings.md, then the port's linearity bench at those and at sf_hot, table in build/crossings/figures.md | about 85 minutes with 4 jobs |
| `make offset100` | the offset bench on 100 mismatch samples at tt, each level's sigma with its 95% interval | 78 to 125 s a sample on one core, four at once (run on 961e1f2's circuits) |
| `make wells` | the slot benches (slot_fast at fast, slot_slow at slow_cold) on the extracted core with the kit's n-well junction on every well of a signal node, measured from the GDS; `make wells-reference` runs them on Magic's netlist | about 20 minutes, the two at once |
| `make mismatch_frame` | a random frame in fast mode on 10 mismatch samples at tt, with their seeds | about 85 minutes with 4 jobs |
| `make model_record CORNER=tt` | the model bench at one corner, then 20,000 random frames a mode on its parameters | about 10 minutes |

`make deps` makes a virtual environment in build/venv from `$(PYTHON)` (python3 unless named, as in `make frame PYTHON=/usr/bin/python3`), which also sees that Python's own packages, and installs numpy, pytest and matplotlib into it, so an externally managed system Python serves as well as any other. Every recipe runs that environment's Python, and the Makefile puts it first on the path, so the benches' python3 is the same one. It is made again when PYTHON changes.

`.ci/run` ends with `make test`, which runs pytest on the measurement scripts, then `signoff run` on each configuration in signoff/, then prints signoff/pending. `make build` synthesises the sequencer and writes its SPICE netlist under build/sequencer/, and draws the driver core's layout under build/layout/. The two configurations run side by side, each into its own log in build/logs/, printed whole when both are done.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block: storage_cell, level_shifter, level_shifter_strong, storage_array, input_stage, summing_stage, output_stage, driver_core, bias_generator, readout_port and the top level arkod |
| layout/ | the driver core's Magic script, the EXTBlock writer and the plot of the layout |
| rtl/, synth/, mk/ | the sequencer in SystemVerilog, its Yosys script, the netlist writers (mapped and routed) and the make rules |
| verif/ | the sequencer's self-checking testbench, its reference model and the reset test, in SystemVerilog for Icarus |
| flow/ | the sequencer's configuration, constraints and hooks for the kit's stock OpenROAD flow, and its timing and check scripts |
| benches/ | the sign-off benches (plain ngspice decks), their fixtures, the stimulus generator and its generated files in benches/stim/, and block benches in benches/blocks/ |
| measure/ | the measurement scripts that the benches call, with their tests in tests/ |
| model/ | the port model, its fit from the block runs and the model bench's command |
| signoff/ | the two sign-off configurations (arkod.toml, the port; driver_core.toml, the drawn core), their locked limits and the pending list |
| tests/ | the measurement scripts' tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet (generated, with its plots in doc/datasheet/), the design review table and the design notes |
