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
They come from the sign-off run of commit b0fc46d in a clean clone (`bash .ci/run` with an empty HOME,
exit 0, 59 minutes of wall time on 8 cores while three other ngspice runs shared the machine, ending
SIGNOFF OPEN with every unmet row on the pending list). The corners are tt (3.3 V, 27 C), slow (ss,
3.0 V, 125 C, wcs), fast (ff, 3.6 V, -40 C, bcs) and slow_cold (ss, 3.0 V, -40 C, wcs). The previous
column is the run of commit d97da08, in which the bias generator gave the core 80% of its bias at slow
and 50% at slow_cold (doc/notes/bias-enable-switch.md).

| row | limit | tt | slow | fast | slow_cold | previous, worst | status |
|---|---|---|---|---|---|---|---|
| function_fast, wrong slots | 0 | 0 | 0 | 0 | 0 | 0 | met |
| function_slow, wrong slots | 0 | 0 | | | | 0 | met (tt only) |
| supply_fast (mA) | 3.2 | 2.90 | | | | 2.82 | met (tt only) |
| supply_slow (mA) | 1.8 | 1.58 | | | | 1.54 | met (tt only) |
| slot_error_fast (% FS) | 0.5 | 0.173 | 0.148 | 0.290 | 0.150 | 0.464 | met on the schematic, pending the extracted core |
| slot_error_slow (% FS) | 0.5 | 0.284 | 0.178 | 0.242 | 0.211 | 0.154 | met on the schematic, pending the extracted core |
| linearity (% FS) | 0.5 | 0.232 | 0.481 | 0.289 | 0.188 | 0.146 | met |
| gain, stretch | 0.8 to 1.0 | 0.906 | 0.908 | 0.898 | 0.913 | | reported |
| offset_sigma (mV), 30 samples | 4 | 3.75 | | | | 3.93 | met (tt only) |
| phase_margin (deg), nine levels, both modes | 55 | 64.5 | 66.3 | 61.4 | 64.6 | 55.9 (three levels) | met |
| enable_settling (ns) | 1000 | 186.5 | 210.5 | 161.5 | 222.5 | 217.5 | met |
| noise, stretch (uV) | 300 | 210 | 231 | 195 | 184 | 377 | met, an estimate from .noise |
| slot_error_fast_stretch (% FS) | 0.1 | 0.173 | 0.148 | 0.290 | 0.150 | 0.464 | missed |
| model_agreement | 0.2 | | | | | | not built |
| sequencer_bench, sequencer_reset, sequencer_routing, sequencer_slack | | | | | | | not built |

- The whole-port decks run at reltol 1e-3. The slot figures within 0.1% of the 0.3% aim ran again at
  reltol 1e-4 (`signoff sim` with the deck's reltol line removed, in a copy of the commit): slot_fast at
  fast 0.287% against 0.290%, slot_slow at tt 0.286% against 0.284%, slot_slow at fast 0.238% against
  0.242%. slot_slow at slow_cold (0.211%) was not run again.
- `make offset100 MISMATCH_JOBS=5` on commit b0fc46d, samples with ngspice seeds 1 to 100 (1 to 30 are
  the draw of the offset_sigma row): sigma 3.02 mV, 95% interval 2.65 to 3.50 mV, mean -1.25 mV. The
  30-sample row's 3.75 mV lies above that interval's middle; the 3.5 mV aim is the row's, so it stays
  missed. The run took 27 minutes of wall time, its first 8 beside the end of the sign-off run.
- linearity at slow (0.481%) is the row nearest its limit. Its deviation is the lowest level alone;
  the landed core gives 0.323% there once the bias is right (doc/notes/core-margin.md).
- The aims before layout missed on the schematic (linearity 0.3%, offset_sigma 3.5 mV, saturation
  margin 100 mV) stand in signoff/pending as core_margin_aims.

Other figures that the benches print, from the same run (fast mode, worst over the frame):

| figure | tt | slow | fast | slow_cold | plan |
|---|---|---|---|---|---|
| slot_fast history_pct (% FS) | 0.126 | 0.076 | 0.185 | 0.065 | below 0.1 |
| slot_slow history_pct (% FS) | 0.116 | 0.118 | 0.099 | 0.093 | below 0.1 |
| frame gain | 0.904 | 0.910 | 0.896 | 0.911 | 0.89 or more |
| select_delay_ns, slot edge to select at its switch | 3.71 | 5.99 | 2.48 | 5.53 | 6.6 or less |
| reset_width_ns at the switch, least and most | 2.50 / 2.53 | 3.90 / 3.98 | 1.72 / 1.75 | 3.16 / 3.23 | 1.5 or more fast, 3.5 or less slow |
| window_ns, slot edge to the next reset at its switch | 29.04 | 29.67 | 28.71 | 29.67 | 29.0 or more |
| loop crossover, fast mode, low and mid level (MHz) | 72 / 95 | 48 / 70 | 96 / 123 | 70 / 95 | 120 or more at slow |

The history figure doubled with the wider input pairs, whose in+ gate charge it is. The plan's targets
missed here bind no row of the specification and are listed in signoff/pending as plan_timing.

A random frame at tt, plotted by measure/plot_frame.py from the frame_fast run at tt of commit d97da08:

![random frame at tt](doc/frame_fast_tt.png)

Time of each bench run in the sign-off run of b0fc46d, in seconds, as each deck's `rusage all` prints it
(elapsed time, one thread a run). Three more whole-port runs and, for the last eight minutes, an
offset run of five jobs shared the 8 cores, so these figures stand above the CPU time of each run.

| bench | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| frame_fast | 1,319 | 1,302 | 1,367 | 1,379 |
| frame_slow | 1,611 | | | |
| slot_fast | 1,242 | 1,246 | 1,284 | 1,295 |
| slot_slow | 1,334 | 1,340 | 1,407 | 1,387 |
| linearity | 500 | 415 | 545 | 487 |
| offset, each of 30 samples | 85 to 99, 2,715 in all | | | |
| stability | 14 | 14 | 16 | 34 |
| startup | 133 | 120 | 138 | 135 |
| noise | 9.7 | 9.3 | 64 | 155 |

Every transient bench starts from a power-up with `uic` and runs as fast at -40 C as at 27 C
(doc/notes/cold-corner-cpu.md). noise and stability need a DC operating point, and at -40 C they pay
for it. The stability bench reads nine levels in both modes now, three times the work of before.

The main job, `make frame`, took 1,250 s of wall time alone on this machine at commit d97da08; frame_fast
at tt took 1,319 s in the shared run above.

## Set-up and use

The project needs the machine's ngspice, Yosys and IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run          # installs what is used, builds from source, runs the tests and signoff (about 59 minutes on 8 cores)
make frame            # installs the Python packages, builds, then a random frame on transistors at typical (about 21 minutes), PNG in build/
```

Runs outside CI, each writing under build/:

| command | what it runs | time on this machine |
|---|---|---|
| `make block BENCH=core_loop CORNER=fast` | one block bench of benches/blocks/ at one corner or crossing | seconds to 35 minutes |
| `make crossings` | every block bench at the five crossings of doc/crossings.md, table in build/crossings/figures.md | about 70 minutes with 4 jobs |
| `make offset100` | the offset bench on 100 mismatch samples at tt, sigma with its 95% interval | about 40 minutes with 4 jobs |
| `make mismatch_frame` | a random frame in fast mode on 10 mismatch samples at tt, with their seeds | about 85 minutes with 4 jobs |

`make deps` installs numpy, pytest and matplotlib into the running Python. Where that Python refuses (an externally managed one), it makes a virtual environment in build/venv instead, and the Makefile puts that first on the path for every later target.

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
