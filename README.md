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

All figures are on the schematic (no block is drawn yet). Rows at four corners come from the sign-off run
of commit 4e08fab in a clean clone (`bash .ci/run`, 72 minutes of wall time on 8 cores). The runs marked
"alone" are `signoff sim signoff/arkod.toml BENCH --corner CORNER` of the same sources, made because the
sign-off run hit the bench's time-out there; the time-outs are now longer. The corners are tt (3.3 V,
27 C), slow (ss, 3.0 V, 125 C, wcs), fast (ff, 3.6 V, -40 C, bcs) and slow_cold (ss, 3.0 V, -40 C, wcs).

| row | limit | tt | slow | fast | slow_cold | status |
|---|---|---|---|---|---|---|
| function_fast, wrong slots | 0 | 0 | 0 | 0 | 0 | met |
| function_slow, wrong slots | 0 | 0 | | | | met (tt only) |
| supply_fast (mA) | 3.2 | 2.58 | | | | met (tt only) |
| supply_slow (mA) | 1.8 | 1.41 | | | | met (tt only) |
| slot_error_fast (% FS) | 0.5 | 0.105 | 0.289 | 0.075 | **1.687** | unmet at slow_cold, pending |
| slot_error_slow (% FS) | 0.5 | 0.073 | 0.098 | 0.153 | 0.085 | met on the schematic, pending the extracted core |
| linearity (% FS) | 0.5 | 0.122 | 0.104 | 0.139 (alone) | 0.090 (alone) | met |
| gain, stretch | 0.8 to 1.0 | 0.921 | 0.926 | | | reported |
| offset_sigma (mV), 30 samples | 4 | 3.83 | | | | met (tt only) |
| phase_margin (deg) | 55 | 62.9 | 65.3 | 60.6 | not measured | pending, see doc/notes/stability-slow-cold-operating-point.md |
| enable_settling (ns) | 1000 | 164.5 | 158.5 | 138.5 | 215.5 (alone) | met |
| noise, stretch (uV) | 300 | 333 | 360 | 315 | not finished in 10 min | missed, an estimate from .noise |
| slot_error_fast_stretch (% FS) | 0.1 | 0.105 | 0.289 | 0.075 | 1.687 | missed |
| model_agreement | 0.2 | | | | | not built |
| sequencer_bench, sequencer_reset, sequencer_routing, sequencer_slack | | | | | | not built |

Other figures that the benches print, from the same run (fast mode, worst over the frame):

| figure | tt | slow | fast | slow_cold | plan |
|---|---|---|---|---|---|
| slot_fast history_pct (% FS) | 0.053 | 0.040 | 0.089 | 0.046 | below 0.1 |
| slot_slow history_pct (% FS) | 0.099 | 0.055 | 0.122 | 0.061 | below 0.1 |
| frame gain | 0.919 | 0.924 | 0.913 | 0.925 | 0.89 or more |
| select_delay_ns, slot edge to select at its switch | 3.56 | 5.75 | 2.39 | 5.06 | 6.6 or less |
| reset_width_ns at the switch, least and most | 2.51 / 2.55 | 3.89 / 4.00 | 1.72 / 1.75 | 3.30 / 3.36 | 1.5 or more fast, 3.5 or less slow |
| window_ns, slot edge to the next reset at its switch | 28.87 | 29.43 | 28.61 | 29.21 | 29.0 or more |
| loop crossover, fast mode, low and mid level (MHz) | 72 / 95 | 45 / 62 | 95 / 124 | | 120 or more at slow |

The plan's timing targets missed here (reset width at slow, ADC window at fast and tt, crossover at
slow, history at fast in slow mode) bind no row of the specification and are listed for the next
iterations.

A random frame at tt, plotted by measure/plot_frame.py from a frame_fast run at tt with the second driver-core iteration:

![random frame at tt](doc/frame_fast_tt.png)

CPU time of each bench at tt, measured alone with `signoff sim`:

| bench | CPU at tt | corners in the sign-off run |
|---|---|---|
| frame_fast | 366 s (reltol 1e-3; 15 min at 1e-4) | 4 |
| frame_slow | about 27 min at reltol 1e-4, not yet timed alone at 1e-3 | tt |
| slot_fast | about 5 min (reltol 1e-3; 15 min at 1e-4) | 4 |
| slot_slow | about 15 min at reltol 1e-4, not yet timed alone at 1e-3 | 4 |
| linearity | about 3 min | 4 |
| offset | about 1 min a sample | 30 samples at tt |
| stability | 9 s | 4 |
| startup | 34 s | 4 |
| noise | about 2 min | 4 |

With eight runs at once each bench ran two to four times slower than alone, and the whole sign-off run
took 72 minutes against the 30 that we aim for.

## Set-up and use

The project needs the machine's ngspice, Yosys and IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run          # installs what is used, builds from source, runs the tests and signoff
make frame            # installs the Python packages, builds, then a random frame on transistors at typical, PNG in build/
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
