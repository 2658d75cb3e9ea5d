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

All figures are on the schematic (no block is drawn yet). They come from the sign-off run of commit
d97da08 in a clean clone (`bash .ci/run` with an empty HOME, 49 minutes of wall time on 8 cores, ending
SIGNOFF OPEN with every unmet row on the pending list). The corners are tt (3.3 V, 27 C), slow (ss,
3.0 V, 125 C, wcs), fast (ff, 3.6 V, -40 C, bcs) and slow_cold (ss, 3.0 V, -40 C, wcs).

| row | limit | tt | slow | fast | slow_cold | status |
|---|---|---|---|---|---|---|
| function_fast, wrong slots | 0 | 0 | 0 | 0 | 0 | met |
| function_slow, wrong slots | 0 | 0 | | | | met (tt only) |
| supply_fast (mA) | 3.2 | 2.82 | | | | met (tt only) |
| supply_slow (mA) | 1.8 | 1.54 | | | | met (tt only) |
| slot_error_fast (% FS) | 0.5 | 0.031 | 0.205 | 0.022 | 0.464 | met on the schematic, pending the extracted core |
| slot_error_slow (% FS) | 0.5 | 0.083 | 0.007 | 0.154 | 0.036 | met on the schematic, pending the extracted core |
| linearity (% FS) | 0.5 | 0.109 | 0.146 | 0.129 | 0.077 | met |
| gain, stretch | 0.8 to 1.0 | 0.921 | 0.925 | 0.915 | 0.928 | reported |
| offset_sigma (mV), 30 samples | 4 | 3.93 | | | | met (tt only) |
| phase_margin (deg) | 55 | 58.8 | 61.7 | 55.9 | 63.3 | met |
| enable_settling (ns) | 1000 | 170.5 | 182.5 | 141.5 | 217.5 | met |
| noise, stretch (uV) | 300 | 354 | 377 | 333 | 304 | missed, an estimate from .noise |
| slot_error_fast_stretch (% FS) | 0.1 | 0.031 | 0.205 | 0.022 | 0.464 | missed at slow and slow_cold |
| model_agreement | 0.2 | | | | | not built |
| sequencer_bench, sequencer_reset, sequencer_routing, sequencer_slack | | | | | | not built |

Three rows are met with little margin: slot_error_fast at slow_cold (0.464% against 0.5%; the
whole-port decks run at reltol 1e-3, which moved this figure by 0.002% at tt), offset_sigma (3.93 mV
against 4) and phase_margin at fast (55.9 deg against 55). The driver core trades them against each
other at its present mirror current (doc/notes/slot-error-slow-cold.md, doc/notes/core-offset.md), and
at the ss_bcs crossing its fine scan reads 54.7 deg (doc/crossings.md).

Other figures that the benches print, from the same run (fast mode, worst over the frame):

| figure | tt | slow | fast | slow_cold | plan |
|---|---|---|---|---|---|
| slot_fast history_pct (% FS) | 0.053 | 0.039 | 0.088 | 0.044 | below 0.1 |
| slot_slow history_pct (% FS) | 0.098 | 0.055 | 0.121 | 0.061 | below 0.1 |
| frame gain | 0.921 | 0.926 | 0.914 | 0.927 | 0.89 or more |
| select_delay_ns, slot edge to select at its switch | 3.56 | 5.75 | 2.39 | 5.06 | 6.6 or less |
| reset_width_ns at the switch, least and most | 2.52 / 2.55 | 3.92 / 4.00 | 1.72 / 1.75 | 3.30 / 3.36 | 1.5 or more fast, 3.5 or less slow |
| window_ns, slot edge to the next reset at its switch | 28.87 | 29.43 | 28.61 | 29.21 | 29.0 or more |
| loop crossover, fast mode, low and mid level (MHz) | 72 / 94 | 44 / 61 | 94 / 121 | 49 / 64 | 120 or more at slow |

The plan's targets missed here (reset width at slow, ADC window at fast and tt, crossover at slow,
history at fast in slow mode, the 60 deg margin) bind no row of the specification and are listed for
the next iterations.

A random frame at tt, plotted by measure/plot_frame.py from the frame_fast run at tt of the same run:

![random frame at tt](doc/frame_fast_tt.png)

Time of each bench run in that sign-off run, in seconds, as each deck's `rusage all` prints it at the
end of its run log. This ngspice reports elapsed time (its `cputime` keyword prints "Total elapsed
time"); every run uses one thread, and by the times of the run folders' files signoff held at most
eight runs at once on the eight cores, so the figures stand for CPU time with little waiting.

| bench | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| frame_fast | 1,181 | 1,164 | 1,233 | 1,234 |
| frame_slow | 1,440 | | | |
| slot_fast | 959 | 946 | 983 | 993 |
| slot_slow | 1,030 | 1,024 | 1,079 | 1,081 |
| linearity | 363 | 326 | 420 | 370 |
| offset, each of 30 samples | 63 to 78, 2,070 in all | | | |
| stability | 3.8 | 3.9 | 4.1 | 13.1 |
| startup | 98 | 93 | 100 | 105 |
| noise | 8.5 | 7.4 | 48.9 | 178 |

Every transient bench starts from a power-up with `uic` and runs as fast at -40 C as at 27 C
(doc/notes/cold-corner-cpu.md). noise and stability need a DC operating point, and at -40 C they pay
for it: noise carried 47,907 fill-in non-zeroes at fast and 87,967 at slow_cold against 6,281 at tt.
The 59 runs add up to 18,559 s, which on eight cores is at least 39 of the run's 49 minutes; the spec
check took 2,912 s.

The main job, `make frame`, run alone on this machine from a fresh clone with an empty HOME at commit
d97da08 (the Python packages were already installed by an earlier `.ci/run`), took 1,250 s of wall time
and 1,252 s of user CPU time by `/usr/bin/time`, of which the frame_fast run at tt was 1,246 s in its
own `rusage`. That is about 21 minutes on one core; eight runs at once on the eight cores cost each
run no more time than that (1,181 s in the sign-off run above).

## Set-up and use

The project needs the machine's ngspice, Yosys and IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run          # installs what is used, builds from source, runs the tests and signoff (about 49 minutes on 8 cores)
make frame            # installs the Python packages, builds, then a random frame on transistors at typical (about 21 minutes), PNG in build/
```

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
