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
| iref | analog in | 10 uA into the port | reference current of the bias generator |
| in0 to in31 | analog in | vmid +- 1.3 V, 500 Ohm or less | samples, tracked while the port is idle |
| out | analog out | vmid +- 1.3 V x gain | port output |
| clk | logic in | 35.6 MHz | slot clock |
| reset_n | logic in | | asynchronous reset of the sequencer |
| start | logic in | | starts a frame when ready |
| mode | logic in | | 0 fast, 1 slow (half rate, half bias) |
| enable | logic in | | 1 powers the bias generator |
| busy | logic out | | high during the 32 read slots |
| ready | logic out | | high once the bias has settled after enable or a mode change |

Every gate that swings rail to rail uses L = 0.6 um (NMOS) or 0.5 um (PMOS), the lengths for which the kit rates 3.3 V. The specification's 3.6 V lies above that rating.

## Results

All figures are on the schematic with estimated wire loads in the driver core (no block is drawn yet).
They come from the sign-off run of commit 32d8f5c in a clean clone (`bash .ci/run` with an empty HOME,
alone on the machine, exit 0, 57.5 minutes (3,452 s) of wall time on 8 cores, ending SIGNOFF OPEN with
every unmet row on the pending list). The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C, wcs),
fast (ff, 3.6 V, -40 C, bcs), slow_cold (ss, 3.0 V, -40 C, wcs) and fast_hot (ff, 3.0 V, 125 C, wcs).
The previous column is the worst of the sign-off run of commit b0fc46d at the four corners of the time,
before the falling-step booster's n-well moved to vdd (doc/notes/linearity-fast-hot.md); on that
commit linearity was 0.858% at fast_hot.

| row | limit | tt | slow | fast | slow_cold | fast_hot | previous, worst | status |
|---|---|---|---|---|---|---|---|---|
| function_fast, wrong slots | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| function_slow, wrong slots | 0 | 0 | | | | | 0 | met (tt only) |
| supply_fast (mA) | 3.2 | 2.90 | | | | | 2.90 | met (tt only) |
| supply_slow (mA) | 1.8 | 1.58 | | | | | 1.58 | met (tt only) |
| slot_error_fast (% FS) | 0.5 | 0.174 | 0.213 | 0.287 | 0.156 | 0.125 | 0.290 | met on the schematic, pending the extracted core |
| slot_error_slow (% FS) | 0.5 | 0.277 | 0.177 | 0.240 | 0.210 | 0.202 | 0.284 | met on the schematic, pending the extracted core |
| linearity (% FS) | 0.5 | 0.248 | 0.175 | 0.305 | 0.205 | 0.181 | 0.481 | met |
| gain, stretch | 0.8 to 1.0 | 0.899 | 0.905 | 0.891 | 0.907 | 0.905 | 0.898 | reported |
| offset_sigma (mV), 30 samples | 4 | 3.77 | | | | | 3.75 | met (tt only) |
| phase_margin (deg), nine levels, both modes | 55 | 64.4 | 66.3 | 61.3 | 64.6 | 66.8 | 61.4 | met |
| enable_settling (ns) | 1000 | 186.5 | 210.5 | 161.5 | 222.5 | 201.5 | 222.5 | met |
| noise, stretch (uV) | 300 | 210 | 231 | 196 | 184 | 225 | 231 | met, an estimate from .noise |
| slot_error_fast_stretch (% FS) | 0.1 | 0.174 | 0.213 | 0.287 | 0.156 | 0.125 | 0.290 | missed |
| model_agreement | 0.2 | | | | | | | not built |
| sequencer_bench, sequencer_reset, sequencer_routing, sequencer_slack | | | | | | | | not built |

- The whole-port decks run at reltol 1e-3. On commit b0fc46d the slot figures within 0.1% of the 0.3%
  aim ran again at reltol 1e-4 (`signoff sim` with the deck's reltol line removed, in a copy of the
  commit): slot_fast at fast 0.287% against 0.290%, slot_slow at tt 0.286% against 0.284%, slot_slow at
  fast 0.238% against 0.242%. They have not run at reltol 1e-4 on commit 32d8f5c.
- The slot benches pace their time step by a window around each slot edge and let it grow in the 1 us
  holds (doc/notes/benches-cpu-time.md). At tt on commit 32d8f5c that moved error_pct by 0.0002% of
  full scale in each mode against the 0.5 ns step limit, and took about a third off each run.
- `make offset100 MISMATCH_JOBS=5` on commit b0fc46d, samples with ngspice seeds 1 to 100 (1 to 30 are
  the draw of the offset_sigma row): sigma 3.02 mV, 95% interval 2.65 to 3.50 mV, mean -1.25 mV. It has
  not run on commit 32d8f5c, whose 30-sample figure moved from 3.75 to 3.77 mV. The 3.5 mV aim is the
  row's, so it stays missed.
- linearity is now worst at fast (0.305%). There the deviation from the endpoint line is a bow over the
  whole range, largest at level 12 of 32 (7.1 mV), with the segment slopes rising from 0.87 at the
  bottom to 0.90 in the middle and falling to 0.89 at the top (read from the run's outputs.txt), not a
  bend of the lowest level alone. At slow it fell from 0.481% to 0.175% once the booster stopped leaking
  at the bottom of the range. The port's linearity bench also ran at the five crossings and at sf, 125 C, 3.0 V, 0.264%
  or less (doc/crossings.md).
- The aims before layout missed on the schematic (linearity 0.3%, offset_sigma 3.5 mV, saturation
  margin 100 mV) stand in signoff/pending as core_margin_aims.

Other figures that the benches print, from the same run (fast mode, worst over the frame):

| figure | tt | slow | fast | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|---|
| slot_fast history_pct (% FS) | 0.127 | 0.078 | 0.184 | 0.063 | 0.137 | below 0.1 |
| slot_slow history_pct (% FS) | 0.115 | 0.118 | 0.097 | 0.093 | 0.136 | below 0.1 |
| frame gain | 0.897 | 0.904 | 0.889 | 0.905 | 0.904 | 0.89 or more |
| frame worst slot error (% FS) | 0.118 | 0.094 | 0.154 | 0.105 | 0.094 | |
| select_delay_ns, slot edge to select at its switch | 3.72 | 5.99 | 2.48 | 5.55 | 4.19 | 6.6 or less |
| reset_width_ns at the switch, least and most | 2.48 / 2.53 | 3.91 / 3.98 | 1.73 / 1.75 | 3.18 / 3.24 | 2.85 / 2.94 | 1.5 or more fast, 3.5 or less slow |
| window_ns, slot edge to the next reset at its switch | 29.04 | 29.67 | 28.71 | 29.67 | 29.19 | 29.0 or more |
| loop crossover, fast mode, low and mid level (MHz) | 72 / 95 | 45 / 70 | 96 / 123 | 71 / 95 | 47 / 74 | 120 or more at slow |

The history figure doubled with the wider input pairs, whose in+ gate charge it is. The plan's targets
missed here bind no row of the specification and are listed in signoff/pending as plan_timing.

A random frame at tt, plotted by measure/plot_frame.py from `make frame PYTHON=/usr/bin/python3` on
commit 32d8f5c in a fresh copy with an empty HOME (0 wrong slots, worst slot 0.118% of full scale, gain
0.897, 2.90 mA):

![random frame at tt](doc/frame_fast_tt.png)

Time of each bench run in the sign-off run of commit 32d8f5c, in seconds, as each deck's `rusage all`
prints it. This ngspice prints elapsed time and no CPU time; each run is one thread and signoff ran
at most eight at once on the 8 cores with nothing else on the machine, so each figure is the CPU time
that its run kept one core busy. The previous column is the same run's worst on commit b0fc46d, with
three more whole-port runs beside it.

| bench | tt | slow | fast | slow_cold | fast_hot | all corners | previous, worst |
|---|---|---|---|---|---|---|---|
| frame_fast | 1,449 | 1,419 | 1,507 | 1,531 | 1,326 | 7,232 | 1,379 |
| frame_slow | 1,741 | | | | | 1,741 | 1,611 |
| slot_fast | 755 | 739 | 795 | 787 | 691 | 3,767 | 1,295 |
| slot_slow | 848 | 846 | 907 | 890 | 770 | 4,261 | 1,407 |
| linearity | 486 | 403 | 533 | 476 | 448 | 2,346 | 545 |
| offset, each of 30 samples | 83 to 131, 2,902 in all | | | | | 2,902 | 2,715 in all |
| stability | 13 | 12 | 16 | 33 | 9 | 83 | 34 |
| startup | 130 | 127 | 142 | 133 | 124 | 656 | 138 |
| noise | 9.0 | 8.2 | 62 | 187 | 6.7 | 273 | 155 |

In all 23,260 s (388 minutes) of CPU in 57.5 minutes of wall time. The frame benches are the longest
part now: the five frame_fast runs and frame_slow started last, after 28 minutes, and took the
remaining 29. In the `make frame` run above, with up to seven other one-thread ngspice runs on the
machine, frame_fast at tt took 1,222 s, against 1,449 s in the sign-off run.

Every transient bench starts from a power-up with `uic` and runs as fast at -40 C as at 27 C
(doc/notes/cold-corner-cpu.md). noise and stability need a DC operating point, and at -40 C they pay
for it.

## Set-up and use

The project needs the machine's ngspice, Yosys and IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run          # installs what is used, builds from source, runs the tests and signoff (about 58 minutes on 8 cores)
make frame            # installs the Python packages, builds, then a random frame on transistors at typical (about 21 minutes), PNG in build/
```

Runs outside CI, each writing under build/:

| command | what it runs | time on this machine |
|---|---|---|
| `make block BENCH=core_loop CORNER=fast` | one block bench of benches/blocks/ at one corner or crossing | seconds to 35 minutes |
| `make crossings` | every block bench at the five crossings of doc/crossings.md, then the port's linearity bench at those and at sf_hot, table in build/crossings/figures.md | about 85 minutes with 4 jobs |
| `make offset100` | the offset bench on 100 mismatch samples at tt, sigma with its 95% interval | about 40 minutes with 4 jobs |
| `make mismatch_frame` | a random frame in fast mode on 10 mismatch samples at tt, with their seeds | about 85 minutes with 4 jobs |

`make deps` makes a virtual environment in build/venv from `$(PYTHON)` (python3 unless named, as in `make frame PYTHON=/usr/bin/python3`), which also sees that Python's own packages, and installs numpy, pytest and matplotlib into it, so an externally managed system Python serves as well as any other. Every recipe runs that environment's Python, and the Makefile puts it first on the path, so the benches' python3 is the same one. It is made again when PYTHON changes.

`.ci/run` ends with `make test`, which runs pytest on the measurement scripts, then `signoff run` on each configuration in signoff/, then prints signoff/pending. `make build` synthesises the sequencer and writes its SPICE netlist under build/sequencer/.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block: storage_cell, level_shifter, level_shifter_strong, storage_array, input_stage, summing_stage, output_stage, driver_core, bias_generator, readout_port and the top level arkod |
| rtl/, synth/, mk/ | the sequencer in SystemVerilog, its Yosys script and the netlist writer |
| benches/ | the sign-off benches (plain ngspice decks), their fixtures, the stimulus generator and its generated files in benches/stim/, and block benches in benches/blocks/ |
| measure/ | the measurement scripts that the benches call, with their tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
