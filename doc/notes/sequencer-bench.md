# Sequencer: self-checking testbench and reset test

## Bench

The sequencer bench runs rtl/sequencer.sv in Icarus with the kit's Verilog models of its cells, beside a cycle-level reference model (verif/sequencer_model.sv). The model is written from the design note, not from the RTL. It keeps the frame as a phase (idle, pending, hold, read) and a slot number, and counts the cycles since the last rise of the synchronised enable or load of the mode register, so ready is the synchronised enable and a count of 36 or more.

verif/sequencer_tb.sv drives both with a 28.1 ns clk. Every input moves at a drawn time between 2.0 ns and 25.0 ns after a rising clk edge, from a fixed seed. One nanosecond before each rising edge the testbench compares every output with the model, and between edges it watches the order of bus_reset, core_hold and select. Each mismatch or failed check adds one to the count printed as `failures = N`.

The stimulus runs the same sequence in fast and then in slow mode:

- start while the enable is low, then through the 36-cycle count, then held high for three back-to-back frames;
- the enable pin low for one to four cycles, falling at every cycle of a frame from the accepted start to two cycles after its end, and a start refused while the synchronised enable is low;
- the mode pin toggled at points spread over a frame, and toggled so that the synchronised pin changes three cycles before to three cycles after a start edge;
- 120 complete frames of random start, mode and enable, with enable drops of up to 40 cycles and glitches that no clk edge sees;
- a reset in the middle of a frame.

The run ends by itself after about 21,700 cycles with 195 complete frames.

## Cell delays

The kit's models give every arc a specify delay of zero, which makes each slot timer pulse a zero-width glitch. The runner therefore writes SDF from the kit's Liberty, with every arc taken at a 0.1 ns input edge and a 5 fF load, and runs the testbench once for each of the fast (1.32 V, -40 C), typical (1.20 V, 25 C) and slow (1.08 V, 125 C) libraries. The three counts are added. Two Icarus limits shape this:

- The kit's whole model file does not compile ("sorry: ifnone with an edge-sensitive path is not supported"), so the runner copies the models of the cells that the RTL places into its run folder.
- $sdf_annotate only descends module instances, not generate blocks. The 40 select gates inside the generate loop are therefore annotated one by one from files of their own.

Any SDF message in a log fails the run, so a cell that is left without its delays cannot pass unnoticed.

## Checks

| check | where | rule |
|---|---|---|
| outputs | every cycle | busy, ready, track, bus_reset, bias_slow, bias_enable and select equal the model's, and core_hold is low |
| ready count | every cycle | ready rises exactly 36 cycles after bias_enable rises or bias_slow changes |
| mode register | every cycle | bias_slow changes only after an idle cycle |
| pulses | every cycle | one core_hold pulse for each slot edge that leaves the hold slot or a read slot, one bus_reset fall when that edge enters a read slot, and one bus_reset rise when it leaves one |
| one-hot | every select change | never two selects high at once, never an unknown bit |
| select slot | select rise | select_k opens only in read slot k |
| order | select rise | bus_reset and core_hold are low, and both pulses of the slot edge have ended, bus_reset first |
| bus_reset | bus_reset fall | every select is already low |
| core_hold | core_hold fall | bus_reset is already low when the frame goes on |
| divider | select rise | select_k opens one slot (28.1 ns fast, 56.2 ns slow, within 20 ps) after select_(k-1) |
| select close | select fall | select_k closes only once its slot is over |
| random frames | end of the random part | 120 frames complete within 60,000 cycles |

The reset test (verif/sequencer_reset_tb.sv) asserts reset_n with every input unknown, then toggles clk through 1, x and 0, and then sets clk, start, mode and enable to each of their 16 combinations, all with reset held. It then releases reset with clk low and the other inputs still unknown, and runs three cycles with each of the four combinations of mode and enable. All 38 output bits are checked at each of these 31 points, and every unknown bit adds one to `unknown_outputs`.

## Results

`signoff sim signoff/arkod.toml sequencer --corner tt --out /tmp/helperA/sim2` on commit 5459fc0 plus the working-tree changes printed `failures = 0` and `unknown_outputs = 0`. The run took 8.0 s of CPU for the three libraries and the reset test together. No mismatch was found in rtl/sequencer.sv.

The testbench also prints the slot timer's edges. They come from Liberty at one table point and no wire load, so they are not the timing of record, which is sequencer_timing on the kit's cell SPICE, and nothing is judged on them.

| figure, from the rising clk (ns) | fast | typical | slow |
|---|---|---|---|
| bus_reset width | 1.89 to 2.00 | 2.70 to 2.86 | 4.07 to 4.29 |
| core_hold width | 1.99 | 2.84 | 4.28 |
| gap from bus_reset fall to select rise | 0.35 | 0.52 | 0.78 |
| select rise | 2.35 | 3.38 | 5.07 |

## Planted fault

tests/faults/ready_after_enable.patch registers ready from the ready count alone, without the first flop of the enable synchroniser. ready then falls one clk cycle after bias_enable instead of on the same edge. On a copy of rtl/ patched with it, `python3 -m measure.sequencer COPY/rtl/sequencer.sv` (same commit and working tree) printed `failures = 459` (153 at each library) and `unknown_outputs = 0`. tests/test_sequencer.py applies the patch to a copy of rtl/ and requires a failure count above zero.
