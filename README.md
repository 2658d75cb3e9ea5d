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

Every port bench simulates the drawn driver core's extracted netlist (Magic's wiring capacitance with
the drawn devices); the other blocks are schematics, and the sequencer is the Yosys netlist on the kit's
cell SPICE. The figures below are from the sign-off run of commit 704ba9e in a clean clone (`time bash
.ci/run` with an empty HOME, exit 0, 81.6 minutes of wall time and 571.8 CPU-minutes on 8 cores,
SIGNOFF OPEN for signoff/arkod.toml with every failed row on the pending list, SIGNOFF PASS for
signoff/driver_core.toml). Every row but the two phase margins of the port is the same to the digit as
in the runs of 206062f and 5459fc0, whose circuits it shares. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V,
125 C, wcs), fast (ff, 3.6 V, -40 C, bcs), slow_cold (ss, 3.0 V, -40 C, wcs) and fast_hot (ff, 3.0 V,
125 C, wcs). doc/datasheet.md carries every row with its least, typical and greatest value, the
offset, gain, energy a sample, the model's records and the main curves, generated from a named run.

| row | limit | tt | slow | fast | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| function_fast, wrong slots | 0 | 0 | 0 | 0 | 0 | 0 | met |
| function_slow, wrong slots | 0 | 0 | | | | | met (tt only) |
| supply_fast (mA) | 3.2 | 2.91 | | | | | met (tt only) |
| supply_slow (mA) | 1.8 | 1.59 | | | | | met (tt only) |
| slot_error_fast (% FS) | 0.5 | 0.234 | 0.204 | 0.375 | 0.182 | 0.168 | met |
| slot_error_slow (% FS) | 0.5 | 0.251 | 0.211 | 0.153 | 0.243 | 0.214 | met |
| linearity (% FS) | 0.5 | 0.206 | 0.163 | 0.260 | 0.176 | 0.154 | met |
| gain, stretch | 0.8 to 1.0 | 0.886 | 0.893 | 0.877 | 0.895 | 0.893 | reported |
| offset_sigma (mV), 30 samples, mid-scale | 4 | 2.11 | | | | | met (tt only) |
| offset_sigma_bottom (mV), 30 samples, P pair alone | 4 | 2.73 | | | | | met (tt only) |
| offset_sigma_top (mV), 30 samples, N pair alone | 4 | 2.62 | | | | | met (tt only) |
| phase_margin (deg), a read's loop, eleven levels, both modes | 55 | 57.81 | 59.26 | 55.03 | 57.65 | 60.13 | met |
| phase_margin_slow_bcs (deg), the same at ss, bcs, 3.0 V, 125 C | 55 | 52.56 | | | | | missed, pending |
| enable_settling (ns), 20 pF on the reference pin | 1000 | 173.5 | 190.5 | 148.5 | 207.5 | 186.5 | met |
| noise, stretch (uV) | 300 | 183 | 205 | 168 | 158 | 201 | an estimate from .noise |
| slot_error_fast_stretch (% FS) | 0.1 | 0.234 | 0.204 | 0.375 | 0.182 | 0.168 | missed, gates nothing |
| model_agreement (%) | 0.2 | 0.071 | 0.112 | 0.050 | 0.094 | 0.079 | met |
| core_phase_margin (deg), signoff/driver_core.toml | 55 | 60.55 | 62.17 | 57.77 | 60.71 | 62.74 | met |
| sequencer_bench, failures | 0 | 0 | | | | | met (logic, no corners) |
| sequencer_reset, unknown outputs | 0 | 0 | | | | | met (logic, no corners) |
| sequencer_routing, violations | 0 | 0 | | | | | met (flow at slow and fast) |
| sequencer_slack (ns), slow and fast, 5% derate | 0 or more | -0.479 | | | | | missed at slow, pending |

The four planted faults are caught in that run: fault_circuit_model (both Miller capacitors 20.6 um
square for 25.8 um) by phase_margin, 36.0 to 43.6 deg; fault_circuit (the input stage's bias mirror
twice as wide) by core_phase_margin, 46.4 to 53.4 deg; fault_layout by LVS; fault_logic (ready
registered without the enable synchroniser's first flop) by sequencer_bench, 459 failures
(doc/notes/sequencer-bench.md).

- phase_margin comes from the stability bench, which runs the follower loop as in a read: hold released,
  the loop closed through the feedback switch, the 32 storage cells on the bus with cell 0 selected and
  the port's load. A copy of the extracted core takes the input pairs' in- gates on a pin of their own,
  and a voltage run and a current run at that break give the loop gain by Middlebrook's double injection
  (measure/read_loop.py). The earlier bench injected at out with hold asserted and read 2 to 3 deg
  higher (57.77 deg at fast in the run of 5459fc0). stability_crossing runs the same loop with ss
  devices, bcs passives, 3.0 V, 1.08 V logic and 125 C, where it has 52.56 deg in fast mode at
  vmid + 0.15 V. No change of the core's scale met 55 deg there without slowing settling or raising the
  supply current (doc/notes/phase-margin-crossing.md), so the row stays pending.
- The offset rows on the longer mirrors of 961e1f2: `make offset100 MISMATCH_JOBS=4`, seeds 1 to 100,
  gave 2.15 mV at mid-scale (95% interval 1.89 to 2.50), 2.88 mV at the bottom (2.53 to 3.34) and
  2.63 mV at the top (2.31 to 3.05), 78 to 125 s a sample. The top's mean is about -10 mV in every draw:
  the line through +0.6 and +1.25 V is steeper than the mid-scale gain, the bend that linearity bounds.
  The extracted core of 80a03a2 had read 3.29, 4.32 and 4.18 mV over 30 samples (review finding O1).
- slot_fast and slot_slow write cells 0 to 7 with -FS, +FS, +FS, -FS, -FS, vmid + 0.4 V, +FS and
  vmid + 0.4 V and read them in that order. Each full-scale change (cells 1 and 3) is set against the
  next cell, written with the same sample and read right after the changed one, so after a sample equal
  to its own, and held 1 us. Each slot error so includes the trace of the previous sample, with its
  sign. The history figures below are that trace at vmid + 0.4 V, the cell read after +FS against the
  one read after -FS.
- The slot benches time the settling from the select edge at the sequencer's output, which no pin shows.
  The datasheet's Timing of out gives it against the rising clk at every corner. An ADC that samples at a
  fixed delay after the rising clk finds out valid at every corner from 24.7 to 28.1 ns in fast mode and
  from 44.7 to 56.2 ns in slow mode. At 20 ns a full-scale change in fast mode reads 1.41% of full scale
  off at slow (run of 704ba9e).
- The whole-port decks run at reltol 1e-3. On commit b0fc46d the slot figures within 0.1% of the 0.3%
  aim ran again at reltol 1e-4: slot_fast at fast 0.287% against 0.290%, slot_slow at tt 0.286% against
  0.284%, slot_slow at fast 0.238% against 0.242%. slot_fast at fast (0.375%) lies within 0.1% of the
  0.3% aim and has not run at reltol 1e-4 on the extracted core.
- On the schematic core (a copy of the configuration with the core's layout set to "") the offset bench
  gave 1.76, 2.54 and 2.32 mV at mid-scale, bottom and top over the same seeds, against 2.25, 2.87 and
  2.83 mV on the extracted core in the same kind of run (`signoff sim ... offset --corner tt --samples
  30` on 961e1f2's circuits). The two netlists hold different instances, so the same seeds draw
  different numbers, and a 30-sample sigma carries about +-25% at 95% (review finding D7).
- With the kit's n-well junction on the P pair's wells (`make wells`, doc/notes/pair-well-junction.md)
  slot_fast at fast gave 0.3785% and slot_slow at slow_cold 0.1965% on 961e1f2's circuits.
- The saturation margin aim (100 mV) and the plan's 60 deg phase margin aim, missed, stand in
  signoff/pending as core_margin_aims.

Other figures that the benches print, from the run of 704ba9e (fast mode, worst over the frame):

| figure | tt | slow | fast | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|---|
| slot_fast history_pct, vmid + 0.4 V after +FS and after -FS (% FS) | 0.126 | 0.086 | 0.153 | 0.061 | 0.145 | below 0.1 |
| slot_slow history_pct, the same in slow mode (% FS) | 0.095 | 0.109 | 0.060 | 0.087 | 0.107 | below 0.1 |
| frame gain | 0.884 | 0.892 | 0.875 | 0.893 | 0.892 | 0.89 or more |
| frame worst slot error (% FS) | 0.098 | 0.097 | 0.140 | 0.091 | 0.074 | |
| frame_fast supply (mA) | 2.91 | 2.68 | 3.05 | 2.52 | 2.90 | |
| select_delay_ns, slot edge to select at its switch | 3.73 | 5.99 | 2.49 | 5.52 | 4.18 | 6.6 or less |
| reset_width_ns at the switch, least and most | 2.49 / 2.54 | 3.89 / 3.98 | 1.72 / 1.75 | 3.17 / 3.23 | 2.86 / 2.94 | 1.5 or more fast, 3.5 or less slow |
| window_ns, slot edge to the next reset at its switch | 29.04 | 29.67 | 28.71 | 29.67 | 29.19 | 29.0 or more |
| loop crossover, fast mode, low and mid level (MHz) | 66 / 86 | 42 / 64 | 88 / 109 | 65 / 86 | 43 / 67 | 120 or more at slow |

The plan's targets missed here bind no row of the specification and are listed in signoff/pending as
plan_timing. The flow's routed sequencer is not under these benches: with it, slot_fast stopped at the
frame's start edge and ran 1.7 to 2 times slower where it ran (doc/notes/sequencer-routed-netlist.md,
pending as sequencer_routed_netlist).

A random frame at tt, plotted by measure/plot_frame.py from `make frame PYTHON=/usr/bin/python3` on
commit 32d8f5c in a fresh copy with an empty HOME (0 wrong slots, worst slot 0.118% of full scale, gain
0.897, 2.90 mA); the datasheet plots the frame of the run above:

![random frame at tt](doc/frame_fast_tt.png)

Time of each bench run in the sign-off run of commit 704ba9e, in seconds, as each deck's `rusage all`
prints it. This ngspice prints elapsed time and no CPU time; each run is one thread and signoff ran at
most eight at once on the 8 cores, beside the driver core's configuration on one more, so each figure
is about the CPU time that its run kept one core busy. The model bench's figure is CPU time, the
command's and its ngspice runs' (model.cpu_s, from getrusage). The stability benches' figures are from
their deck's `rusage all` in the command's folder. The last column is the run of 206062f.

| bench | tt | slow | fast | slow_cold | fast_hot | all corners | 206062f |
|---|---|---|---|---|---|---|---|
| frame_fast | 2,090 | 2,043 | 2,134 | 2,117 | 1,934 | 10,318 | 9,706 |
| frame_slow | 2,428 | | | | | 2,428 | 2,326 |
| slot_fast | 928 | 909 | 963 | 984 | 864 | 4,648 | 5,317 |
| slot_slow | 1,025 | 1,040 | 1,097 | 1,183 | 1,050 | 5,395 | 5,738 |
| linearity | 283 | 252 | 348 | 311 | 294 | 1,488 | 1,559 |
| offset, each of 30 samples at tt | 92 to 129 | | | | | 3,249 | 3,050 |
| stability, a read's loop by double injection | 183 | 144 | 215 | 285 | 127 | 954 | 386 (out injection) |
| stability_crossing (ss, bcs, 3.0 V, 125 C, no corners) | 167 | | | | | 167 | |
| startup | 204 | 188 | 223 | 247 | 197 | 1,059 | 1,110 |
| noise | 21 | 12 | 22 | 29 | 12 | 96 | 97 |
| model (CPU) | 591 | 572 | 682 | 782 | 599 | 3,226 | 3,158 |
| sequencer (Icarus, no corners) | about 8 | | | | | about 8 | |
| flow (OpenROAD, no corners), elapsed | 79 | | | | | 79 | 72 |
| core_loop, signoff/driver_core.toml | 76 | 89 | 76 | 84 | 57 | 382 | 429 |
| fault_circuit_model: stability | 347 | 148 | 230 | 286 | 134 | 1,145 | 325 |
| fault_circuit: core_loop, signoff/driver_core.toml | 74 | 70 | 80 | 77 | 51 | 352 | 438 |

The sequencer bench's figure is from `signoff sim` on 2aa2244 (its runs print no time); the flow's is
the time between its command line and its last report in the run's folder, and `time make flow` gave
81 s of CPU (doc/notes/sequencer-flow.md). fault_logic reruns the sequencer bench.

The whole run took 571.8 CPU-minutes (user 570.5, sys 1.3) in 81.6 minutes of wall time, against 547.8
and 76.3 for 206062f. That is over the plan's 450 and 70 for the whole run; it stays in signoff/pending
as ci_wall_time, with the attempts. The frame and slot benches took 380 minutes by the table, the model
54, the static benches 117 (54 of them the offset bench's seven levels, 19 the two stability benches),
core_loop 6 and the two circuit faults' runs 25. The read's loop costs 13 CPU-minutes more than the
earlier stability bench at the five corners, 3 for its crossing and 14 more in fault_circuit_model.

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

Figures of the model bench in the sign-off run of commit 5459fc0 (the README's Results), on the
longer mirrors of 961e1f2:

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| up change: model / transistors (%) | -0.042 / +0.028 | +0.278 / +0.166 | -0.071 / -0.043 | -0.009 / +0.085 | +0.094 / +0.173 |
| down change: model / transistors (%) | +0.215 / +0.238 | +0.089 / +0.200 | +0.322 / +0.372 | +0.104 / +0.190 | +0.163 / +0.156 |
| model_agreement, delta_pct (%, at most 0.2) | 0.071 | 0.112 | 0.050 | 0.094 | 0.079 |
| random frames, fast mode: worst slot / 99th percentile of a slot (%) | 0.217 / 0.176 | 0.260 / 0.114 | 0.326 / 0.267 | 0.104 / 0.084 | 0.164 / 0.134 |
| random frames, slow mode: worst slot / 99th percentile of a slot (%) | 0.172 / 0.139 | 0.218 / 0.177 | 0.101 / 0.080 | 0.190 / 0.154 | 0.205 / 0.167 |
| linearity, fast mode (%), beside the linearity bench's | 0.268 / 0.206 | 0.259 / 0.163 | 0.300 / 0.260 | 0.259 / 0.176 | 0.251 / 0.154 |
| noise estimate (uV) | 179 | 199 | 165 | 153 | 196 |
| bench CPU (s), model.cpu_s, eight runs at once | 537 | 558 | 619 | 696 | 524 |

model_agreement is met at every corner. At slow the model's up change is 0.112% above the
transistors', the largest difference of the run. The bench took 524 to 696 s of CPU a corner, over
the 400 s aimed at; the sequencer deck is 210 to 302 s of it in the runs of 95d5747
(doc/notes/port-model.md, with each deck's time and the earlier attempt).
Longer records: `make model_record CORNER=C` runs the bench, then 20,000 frames a mode on its parameters.
On the parameters of the tt run of fd08e6a (`python3 -m model.record parameters.json --frames 20000`),
the worst slot of 640,000 was 0.220 % in fast mode and 0.180 % in slow mode, the 99th percentile of a
slot 0.179 % and 0.147 %, and 9.8 % and 6.2 % of slots were over 0.1 %. The datasheet gives the record
of 1,000 frames a mode on the parameters of its own run.
The planted fault fault_circuit_model (tests/faults/miller_side.patch, both Miller capacitors written
and drawn 20.6 um square for 25.8 um) is caught by phase_margin in the sign-off run of 704ba9e:
39.9, 42.3, 36.0, 39.7 and 43.6 deg at tt, slow, fast, slow_cold and fast_hot against 55. On the
earlier 19.9 um for 24.9 um slip (run of fd08e6a, `signoff sim ... model --corner tt -j 1` in a worktree
with the patch applied and built) it moved the model's crossover at mid-scale from 93 to 135 MHz, its
margin from 66.0 to 49.9 deg and its fast-mode slew rates from 347 / 325 to 943 / 850 V/us.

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
- The two Miller capacitors side by side, each 25.8 um square, bottom plates on out.
- The input stage's two rows and their channels inside a substrate ring of their own.
- Every port labelled on its track in the top cell.

Rows of devices over channels of Metal3 tracks; drops on Metal4, risers on Metal5 at the left. Plot of
build/layout/driver_core.gds by `make layout-png` (layout/plot.py), 339 by 212 um:

![driver core layout](doc/driver_core_layout.png)

## Sequencer

The sequencer (rtl/sequencer.sv) steps the one-hot select, times the bus reset and the core hold with a
slot timer of kit delay cells, divides the clock by 2 in slow mode and counts the 36 cycles of ready.
Yosys maps it to sg13g2_stdcell cells for the port's benches (synth/sequencer.tcl). Two command benches
of signoff/arkod.toml check it on their own:

| bench | what it runs | figures |
|---|---|---|
| sequencer | the RTL in Icarus beside a cycle-level reference model (verif/), at the slow, typical and fast Liberty delays, and the reset test | failures, unknown_outputs |
| flow | the kit's stock OpenROAD flow in the bench's folder (flow/), then the router's and antenna checks and OpenSTA at the slow and fast corners with the SPEF and a 5% derate | violations, each corner's setup and hold slack, worst_slack_ns |

In the sign-off run of 704ba9e the bench gave 0 failures and 0 unknown outputs, and the flow 0
violations on a 142.5 um square die with the slack below.
The slot timer's cells stay on the clk pin's own net, so the clock tree serves the registers alone.

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow, 1.08 V, 125 C | -0.479 | 0.293 |
| fast, 1.32 V, -40 C | 0.456 | 0.124 |

The setup miss is the select edge: 5.079 ns after the rising clk at slow with the derate, against the
plan's 4.6 ns at the sequencer's output. The reset pulse and the select gap come from one chain of
cells that spreads 2.3 times from fast to slow, and the minimum pulse and gap at fast leave no chain that
meets 4.6 ns at slow. The analysis and the three attempts are in doc/notes/sequencer-flow.md, and the
row stays in signoff/pending. The checks of the testbench and its planted fault are in
doc/notes/sequencer-bench.md.

## Set-up and use

The project needs the machine's ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow unless set), KLayout and IHP SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's module in `$PYTHON_EXE` (for the layout's EXTBlock layer), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run          # installs what is used, builds from source, runs the tests and signoff (81.6 minutes, 572 CPU-minutes on 8 cores, run of 704ba9e)
make frame            # installs the Python packages, builds, then a random frame on transistors at typical (about 28 minutes), PNG in build/
```

`make frame` is `signoff sim signoff/arkod.toml frame_fast --corner tt` and a plot. That run took
1,622 s in a run of its own on commit 95d5747, and frame_fast at tt took 2,090 s in the sign-off run of 704ba9e
beside seven other runs; the set-up and build before the benches took 36 s in the run of 206062f.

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
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow | about 1.5 minutes |
| `make sequencer-routed` | the routed sequencer as SPICE with one SPEF capacitor a net, build/sequencer/sequencer_routed.spice (not under the port's benches, doc/notes/sequencer-routed-netlist.md) | about 1.5 minutes with the flow |
| `python3 -m measure.datasheet RUN --commit HASH --records RECORD --out doc/datasheet.md` | doc/datasheet.md and its plots from a sign-off run's build/signoff folder and a 1,000-frame model record (`python3 -m model.record RUN/arkod/spec/model/tt/parameters.json --frames 1000`) | seconds |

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
