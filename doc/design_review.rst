Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below is stated in the port's own terms with the case that
fails, its severity, what the design does about it, and the run or test that shows it. A second round of
cases, read from the plan after the first fixes, follows the first table.

The figures that close these findings are in the README's table of results, which names the run behind each.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - After a short bus reset the output has not come back to vmid, so the input pairs are switched one way
       when the bus starts to float. Their gate charge then differs by 40 to 70 fC between a +FS and a -FS
       previous sample, 0.8 to 1.4% of full scale, and a reference taken after the same previous sample
       hides it.
     - serious
     - core_hold switches the driver's in- from out to vmid for the whole bus reset, so both pairs are
       balanced at vmid when the bus is released. The loop stays closed while idle.
     - slot_fast and slot_slow print history_pct: one value read after a +FS slot and after a -FS slot.
       Their 1 us reference is read after an equal previous sample (case R1 below).
   * - S2
     - Bus-side dummies of the 31 idle cells lose their channels near the rails, so the bus capacitance
       moves between 0.35 and 0.46 pF with the signal and the endpoint deviation reaches 0.7%.
     - serious
     - Dummies sit on the cell side only, and the bus capacitance counts every channel that is on during a
       read.
     - linearity row and gain row.
   * - S3
     - A mode change in the middle of a fast frame halves the bias while the slots keep 28.1 ns, leaving
       1.4 to 4% at the sampling instant with busy high. A falling or unsynchronised enable fails the same
       way.
     - serious
     - One synchronised mode register, loaded only while idle, drives both the divider and the bias.
       Ready restarts for 36 cycles on every change and every rise of enable, start needs ready and the pin
       equal to the register, and enable falling aborts the frame.
     - The sequencer's self-checking bench, which is not built yet (pending). The startup bench toggles
       the mode in both directions.
   * - S4
     - In a Miller core the slew rate over the crossover is the tail current over gm, so 70 MHz gave about
       100 V/us and a full-scale change missed 20 ns by 7% of full scale.
     - serious
     - Crossover of 120 MHz or more and slew of 200 V/us or more at the slow corner, with the pairs near
       Vov 0.3 V. A slew boost in the input stage is the next step if the slew does not close.
     - slot_error_fast and slot_error_slow; the stability bench prints the crossover.
   * - S5
     - The phase margin allowance was used up by the plan's own ranges (gm peak, output extreme, Cc -10%,
       pad), giving 52 to 54 degrees.
     - serious
     - 60 degrees at the worst combination, every non-dominant pole at 2.5 times the highest crossover,
       gm within +-15%, the idle output device at Iq/4, 0.3 pF of pad in every load.
     - phase_margin row; the stability bench prints crossover, gain margin and phase margin at each level
       and mode. The 60 degree aim is not met: 55.9 degrees at the fast corner and 54.7 in the core's
       fine scan at the ss_bcs crossing (pending: plan_timing, crossings).
   * - S6
     - The in+ gate charge across the pair handover was missing from the linearity budget, about 0.28%
       after endpoint correction, which made 0.58% in all.
     - serious
     - Cs = 4 pF and an explicit split of the 0.5% (bus capacitance 0.15, gate charge 0.15, injection 0.1,
       core 0.05).
     - linearity row.
   * - S7
     - The slot timing could not be met with the kit's gate delays, a 2.3 times spread of the delay cells
       and a slow shifter, so select[k] landed at 9 ns at the slow corner.
     - serious
     - The timing is a chain from the slot edge with the shifter in every entry, the reset may overlap the
       previous select's opening, the pulse is 1.5 ns or more fast and 3.5 ns or less slow, and the ADC
       window runs to the next reset at its switch.
     - frame_fast and frame_slow print select_delay_ns, reset_width_ns and window_ns at every corner they
       run.
   * - S8
     - At sf, -40 C, 3.6 V with 1.08 V logic the shifter's pull-down has 0.24 V of overdrive against the
       latch, and at fs, 125 C, 3.0 V the skew reaches 0.7 ns.
     - serious
     - Both switch drives come from one latch node through matched inverters, and the shifter is sized at
       both crossings.
     - Crossing runs of the shifter's block bench, outside CI (benches/blocks).
   * - S9
     - The ready wait in every whole-port bench, about 2,100 devices and a 6.4 us linearity run put CI over
       its time.
     - serious
     - Only the frame and slot benches run the sequencer, on a 4x bench clock during the ready wait, and
       a slot is held by stopping clk. Static benches drive the shifters from kit cells. Linearity holds
       50 ns a level. Every transient bench starts from a power-up with uic, since a DC point at -40 C
       left the solver with about eight times the fill-in (doc/notes/cold-corner-cpu.md).
     - The measured CPU time of each bench in the README, and the wall time of CI.
   * - S10
     - vmid takes the reset charge with no stated source. A 5 kOhm divider would move it by 69 mV, and a
       bare on-chip capacitor behind a bond wire rings through the reset.
     - serious
     - vmid is specified at 500 Ohm or less with 100 nF on the board, and the array holds a 40 pF
       reservoir damped by 14 Ohm to the pad.
     - Every whole-port bench drives vmid through 500 Ohm, 100 nF and a 2 nH bond wire. The model's
       estimate of back-to-back one-sided frames is not built yet (pending).
   * - M1
     - The load current above vmid comes from vdd.
     - minor
     - The supply budget counts it.
     - supply_fast and supply_slow rows.
   * - M2
     - The bus capacitance left out the read switches' overlaps and the bus wire.
     - minor
     - Budget of 0.5 pF counted in full, with a 100 fF bus wire estimate.
     - gain row.
   * - M3
     - Half-size dummies cancel only half of a switch's turn-on charge.
     - minor
     - Dummies are sized to the channel charge at the edge that matters, on the cell side.
     - linearity row; injection figures of the storage cell's block bench.
   * - M4
     - The 0.1% stretch could not close on the old numbers.
     - minor
     - The new settling chain reaches 0.1% at 16.9 ns of 17.5 ns.
     - slot_error_fast_stretch row.
   * - M5
     - With vdd up before vdd_logic every switch sits half on.
     - minor
     - Each shifter holds out low and out_b high while vdd_logic is absent.
     - Power-up run of the shifter's block bench, outside CI.
   * - M6
     - At 3.6 V the gates exceed the kit's 3.3 V rating.
     - minor
     - Rail-to-rail gates use L of 0.6 um (NMOS) and 0.5 um (PMOS), and the datasheet states the caveat.
     - Device lengths in analog/.
   * - M7
     - At ff, 125 C, 3.0 V the off read switches leak into a held sample and move the 1 us reference.
     - minor
     - The slot benches write the other cells at mid-scale.
     - Leakage run of the storage block bench, outside CI.
   * - M8
     - With track and reset off, the .noise bench's bus has no DC path.
     - minor
     - The noise bench biases the bus through the reset switch and prints its operating point.
     - noise bench.
   * - M9
     - iref direction.
     - minor
     - The bench sources iref into the NMOS diode.
     - Every bench with the bias generator.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A weak reset leaves part of the previous sample on the bus. Read after +FS and -FS the same sample
       differs by 1.4% of full scale, but a 1 us reference read in the same slot carries the same error, so
       the slot error reads zero.
     - serious
     - The slot benches take each 1 us reference from another cell holding the same value, read after an
       equal previous sample, so error_pct contains the remainder. history_pct reads one value after +FS
       and after -FS.
     - slot_fast and slot_slow (cells 1 and 2, 3 and 4, 5 and 7 of the slot stimulus).
   * - R2
     - Only the Yosys netlist runs in the timing benches. Clock tree, port buffers and routing can delay
       bus_reset against a select by 0.5 ns, so the two switches overlap and a cell loses 1.7% of full
       scale, while slack stays positive.
     - serious
     - The frame and slot benches must run the netlist that the flow writes after routing, with its
       buffers and wire capacitance. The flow is not built yet.
     - Pending: sequencer_routing and sequencer_slack, and the routed netlist in the port benches.
   * - R3
     - The slot error rows can pass on a schematic driver core while the drawn core, with more capacitance
       at the folding nodes, misses them.
     - serious
     - slot_fast and slot_slow must instantiate the extracted driver core inside the whole port at every
       corner. The core is not drawn yet, so both rows stay on the pending list until that netlist exists.
     - Pending: driver_core_layout.
   * - R4
     - Ready stays high while enable is low, so a user who raises enable and starts at once begins a frame
       on unsettled bias, because the rise is still in the synchroniser.
     - serious
     - Ready is held low and start refused whenever the synchronised enable is low, and the 36-cycle count
       starts at its rise.
     - The sequencer's RTL; its self-checking bench case is not built yet (pending).
   * - R5
     - The start-up row timed one enable edge in fast mode. In slow mode the halved currents charge the
       core's mirror gates half as fast, and a mode change has no settling figure at all.
     - serious
     - The startup bench steps enable in each mode and toggles the mode both ways, each settling 5 us,
       and settle_ns is the longest of the four.
     - enable_settling row.

Review of the landed port
-------------------------

The port as it landed, every bench at four corners on the schematic, was reviewed for margin against
the rows it met only just. Each case below was worked with block benches and whole-port runs before
the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The stability bench read three output levels, but the margin is lowest at the pair handover near
       vmid + 0.1 V: 55.2 deg at fast in core_loop's fine scan against 56.0 at mid-scale, and 54.7 deg at
       the ss_bcs crossing, below the 55 deg limit.
     - serious
     - The bench reads nine levels in both modes, vmid - 0.3 V to vmid + 0.3 V in 0.1 V steps and the
       true output extremes vmid +- 1.21 V, and pm_min_deg is the lowest of all. The core reaches 60 deg
       at every corner (doc/notes/core-margin.md).
     - phase_margin row; core_loop.sp at the crossings.
   * - L2
     - The schematic carried no wire loads inside the core. 30 fF on gate_p, gate_n, each folding node
       and each mirror gate and 50 fF on out took the margin at fast from 55.2 to 53.6 deg.
     - serious
     - The loads were in driver_core.sp and summing_stage.sp until the extracted core replaced them in
       every port bench (doc/notes/driver-core-layout.md). The block benches of benches/blocks/ still
       run the schematic, now without them.
     - Every port bench, on the extracted core; core_phase_margin in signoff/driver_core.toml.
   * - L3
     - The bias generator gave 4.98 uA at slow_cold and 8.06 uA at slow instead of 10 uA, because its
       enable switch above the diode stack lacked gate drive. Every whole-port figure at those corners
       was taken with the core at half and 80% of its bias, which is what made the falling change at
       slow_cold creep.
     - serious
     - The switch is removed; the pull-downs turn the generator off (doc/notes/bias-enable-switch.md).
     - bias_generator block bench at every corner and crossing; slot_fast at slow_cold.
   * - L4
     - The bottom mirror sat in triode at slow_cold (Vds 0.31 V against Vdsat 0.33 V in slow mode), and
       its cascode at slow at the top of the range.
     - serious
     - Cascode gates from a replica of the cascode on a triode mirror device, so the folding nodes follow
       Vdsat; a wider bottom mirror and cascodes. The smallest margin is 80 mV against the 100 mV aim.
     - core_op.sp prints saturation_margin_min_v and its device at each corner.
   * - L5
     - slot_error_fast read 0.4635% at slow_cold at reltol 1e-4 against 0.4642% at the port decks'
       1e-3, too near its limit for the tolerance to be ignored.
     - moderate
     - The figure now lies far from the limit. A slot figure within 0.1% of the 0.3% aim is run again
       at reltol 1e-4.
     - slot_fast and slot_slow; the reltol 1e-4 run named in the README.
   * - L6
     - The shifters' latch pull-downs (L 0.45 um, 3.6 V on their drains at fast) and the class-AB
       control pair while disabled (3.47 V) ran above the kit's 3.3 V rating at a length it does not rate.
     - moderate
     - Both use the rated lengths, 0.6 um NMOS and 0.5 um PMOS (doc/notes/shifter-rated-length.md).
     - shifter_select and shifter_track at every corner and crossing.
   * - L7
     - At -40 C a DC operating point left the sparse solver with 8 to 15 times the fill-in, so the static
       benches ran about ten times slower per iteration, and linearity and startup found no operating
       point at slow_cold. CI took 49 minutes.
     - moderate
     - The static benches start from a power-up with uic, every deck prints rusage, and no bench
       time-out equals CI's own limit (doc/notes/cold-corner-cpu.md).
     - The README's table of run times, from the sign-off run itself.

Review of the port on the schematic
-----------------------------------

The port's own benches were run at points of the specification's range that the four sign-off corners
of the time did not hold, on commit 6fb01f6, one corner a run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - Linearity at 125 C and 3.0 V: 0.858% with ff devices and wcs passives, 0.797% ff typical, 0.730%
       ff bcs, 0.717% sf, 0.598% tt and 0.487% fs, against 0.481% at the slow corner and the 0.5% limit.
       The lowest level lay 11 to 18 mV above the line through the rest. The cold and 3.6 V points
       passed.
     - serious
     - The falling-step booster conducted with its source and drain swapped at the bottom of the range,
       where its far terminal sits on fold_p_right above in-, helped by its n-well on in-, which was
       forward-biased. 19.9 uA left the right folding node, a follower offset of 24.5 mV. The well is on
       vdd now and the booster twice as wide. The lock gained the corner fast_hot (ff, 3.0 V, 125 C,
       wcs), where every row runs (doc/notes/linearity-fast-hot.md). In the sign-off run of commit
       32d8f5c linearity is 0.181% at fast_hot and 0.305% at worst (fast), and 0.264% at worst at the
       crossings and sf, 125 C, 3.0 V.
     - linearity row at all five corners; core_op.sp prints boost_current_max_ua at each corner and
       crossing; the port's linearity bench runs in `make crossings` at the five crossings and at sf,
       125 C, 3.0 V.

Review of the drawn core
------------------------

The port's rows on the extracted driver core (sign-off run of commit a901323) against the schematic
with estimated wire loads (sign-off run of commit 32d8f5c), at the five corners. The schematic as it
stands now was run at fast for slot_fast and linearity (`signoff sim ... --schematic` on a901323). Each difference
larger than a tenth of the row's margin on the schematic is a finding. The per-net capacitances are
in doc/notes/driver-core-layout.md. The runs with part of the wiring capacitance removed used that
run's own decks and netlists, with the core's capacitors on the named nets deleted, run by hand with
ngspice one thread each; they are comparisons, not layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - slot_error_fast rose from 0.287 to 0.368% at fast (38% of its 0.213% margin), from 0.174 to
       0.223% at tt (15%) and from 0.125 to 0.171% at fast_hot (12%). At fast, with the core's wiring
       capacitance removed (815 capacitors) the figure was 0.098%; without that of the folding nodes,
       the mirror gates and the cascode gates (210 capacitors) 0.252%; without that of inp and inn
       (47) 0.296%; without that of gate_p, gate_n and out (89) 0.352%. Those nets carry 110 to 210 fF
       each in the drawing, against the 30 fF that the schematic estimated: the mirror and cascode
       gate lines run the length of their interdigitated rows, and inp and inn reach sixteen pair
       units, two boosters and four switches over four rows. The schematic as it now stands (no
       wire-load estimates, the resistors at their drawn lengths) gave 0.283% at fast.
     - moderate
     - None yet: the row is met with 0.132% of margin at its worst corner. The long gate lines and the
       folding nodes' channel wiring are what a second drawing would shorten first; the stretch row
       (0.1%) stays missed (signoff/pending, stretch_rows).
     - slot_error_fast at every corner on the extracted core.
   * - D2
     - slot_error_slow fell from 0.240 to 0.157% at fast (32% of its margin) and from 0.277 to 0.249%
       at tt (13%), and rose from 0.177 to 0.210% at slow (10%).
     - minor
     - None needed: met with 0.251% of margin at worst (tt). The cause was not separated by run in
       slow mode. In fast mode at fast, the extracted devices with no wiring capacitance gave 0.098%
       against 0.287% on the schematic, whose estimates and the model's pre-layout overlap capacitance
       the extracted core does not carry; where that outweighs the drawn wiring the figure falls.
     - slot_error_slow at every corner on the extracted core.
   * - D3
     - linearity fell from 0.305 to 0.259% at fast (24% of its 0.195% margin), from 0.248 to 0.205% at
       tt (17%) and from 0.205 to 0.172% at slow_cold (11%). At fast the schematic as it now stands
       (no wire-load estimates, the resistors at their drawn lengths) gave 0.306%, and the extracted
       netlist with the core's wiring capacitance removed 0.256%.
     - minor
     - None needed. The change comes with the extracted devices, not with the wiring: their junctions
       are the drawn ones rather than the model's from w and ng, and the model's pre-layout overlap
       and fringe capacitance is off (pre_layout=0), which lowers the pairs' gate capacitance on the
       bus. Which of the two it is was not separated by run.
     - linearity at every corner on the extracted core.
   * - D4
     - offset_sigma fell from 3.77 to 3.27 mV over the same 30 seeds, a difference of twice its
       0.23 mV margin on the schematic.
     - minor
     - None needed: the 3.5 mV aim before layout is now met. The extracted netlist has one instance a
       finger (418 in the core against 91 instances in the schematic: each side of each pair is eight
       fingers against four units), and the kit draws part of each instance's mismatch once whatever
       its area, which is why the schematic drew the pairs and mirrors as units. More instances
       average it. Both netlists use the kit's statistical model as it stands; the extracted one is
       the one that describes the drawn fingers.
     - offset_sigma on the extracted core; `make offset100` has not run on it.
   * - D5
     - The gain (a stretch row, 0.8 to 1.0) fell by 0.012 to 0.014 at every corner, 0.891 to 0.877 at
       fast: 12 to 15% of its margin to 0.8. At fast the linearity bench gave 0.892 on the schematic as
       it now stands and 0.899 on the extracted netlist without the core's wiring capacitance; in
       slot_fast at fast the gain was 0.879 on the extracted core and 0.900 without the capacitance of
       inp and inn alone.
     - minor
     - None needed: the bus's charge sharing now counts the 116 fF of wiring on inp, the in+ gates'
       side of the bus, which the schematic did not estimate. The gain's bounds gate nothing, and the
       frame's gain and offset correction and the linearity row see it.
     - gain at every corner; linearity and function rows.
   * - D6
     - noise (a stretch row, 300 uV) fell from 210 to 189 uV at tt, 231 to 212 at slow and 225 to 208
       at fast_hot, 20 to 23% of its margin. At fast and slow_cold the bench passed its time-out in
       the sign-off run (doc/notes/driver-core-layout.md, item 12).
     - minor
     - None needed; the cause was not separated by run. The bench's time-out is now 40 minutes.
     - noise at every corner, an estimate from .noise.

Review of the drawn core and the model
--------------------------------------

Findings on commit 4f1b411 from ngspice's own counts in the port's benches, the model bench at five
corners, the planted faults, a follower of the core's schematic over 30 mismatch draws at nine levels,
and the port's benches with 20 pF on the reference pin and with the n-well junction added. Each is
closed by the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The sign-off run of a901323 took 92.8 minutes of CI's 120 on 8 cores and 630 CPU-minutes, and
       the model bench then added 460 to 864 s a corner. In slot_fast at fast the matrix load took
       1,087 of 1,442 s at 4.9 iterations an accepted point. The noise bench's operating points at
       -40 C took 608 and 1,541 s, the offset bench 5,346 s over its 30 samples.
     - serious
     - The static benches run their power-up at reltol 1e-4 and the rest at 1e-3, linearity with a
       10 ns step limit, and noise and the loop-gain sweep start their operating points with gmin
       stepping (doc/notes/static-benches-cpu.md); the model's core decks start the same way or from
       a power-up (doc/notes/port-model.md); the slot benches' ready wait runs unpaced. Looser
       tolerances, trapezoidal integration, KLU and a netlist with joined fingers did not hold the
       figures or stopped at some corner (doc/notes/benches-cpu-time.md,
       doc/notes/driver-core-layout.md item 13). The CI run of fd08e6a, with the model bench, took
       542.8 CPU-minutes and 76.5 minutes on 8 cores, against 630 and 92.8 without it before; the
       static benches fell from about 200 to 83 CPU-minutes. The frame and slot benches, 399 of the
       minutes, keep the run above the budget, which stays open in signoff/pending (ci_wall_time).
     - The whole CI run's `time` and each bench's CPU at each corner in the README (run of
       fd08e6a).
   * - M10
     - model.delta_pct compared the worse change of each side, so at tt the model's up change of
       -0.169% against the transistors' +0.032% read as 0.034%; the up change had the wrong sign at
       tt, slow and slow_cold. Read on each change the row missed at tt (0.201%) and slow (0.316%).
     - serious
     - model.delta_pct is the larger of the two changes' differences. The core step deck reads five
       storage cells from an idle port at the sequencer's edges, so the bus floats from the reset's
       opening, and the model starts each change from the output at the bus edge after the hold.
       The row is met at every corner, 0.036 to 0.101% in signoff sim runs (doc/notes/port-model.md,
       attempt 2) and the same in the sign-off run of fd08e6a.
     - model_agreement at every corner; tests/test_model.py gives each change a known answer.
   * - F1
     - fault_circuit and fault_circuit_model both widened the input stage's bias mirror in
       bias_generator.sp, four and three times: one slip planted twice.
     - moderate
     - fault_circuit_model writes and draws both Miller capacitors smaller, now 20.6 um square for
       25.8 um (tests/faults/miller_side.patch, rebuilt with `make layout`). phase_margin catches it,
       36.0 to 43.6 deg at the five corners in the sign-off run of 704ba9e. The earlier 19.9 for 24.9 um
       moved the model's crossover from 93 to 135 MHz and its fast-mode slew rates from 347 / 325 to
       943 / 850 V/us at tt (run of fd08e6a). fault_circuit now widens the bias mirror twice, since four
       times opened the loop at slow_cold, where core_loop gives no margin (doc/notes/fault-bias-ratio.md).
     - The fault run in CI.
   * - O1
     - offset_sigma was read at mid-scale, where both input pairs conduct and average their offsets.
       The offset bench with two levels in each outer third (-1.25 and -0.6 V, +0.6 and +1.25 V from
       vmid) on the extracted core of 80a03a2 gave 3.29 mV at mid-scale, 4.32 mV at the bottom and
       4.18 mV at the top over seeds 1 to 30 at tt, against 4 mV.
     - serious
     - The locked rows offset_sigma_bottom and offset_sigma_top take the line through the two held
       samples of each outer third, at the written zero, over its slope. The bottom mirror's Vth
       mismatch dominated at the bottom and the two mirrors shared the top, so the top mirror went
       to L 0.85 um (seven units of 14.9 um a side) and the bottom mirror to L 1.9 um (five units of
       20.3 um, three fingers each), at the same W/L, with their replicas, the cascode bias device at
       0.57/1.9 um and both Miller capacitors at 1.0 pF for the margin. On the extracted core the
       sign-off run of 5459fc0 gives 2.11, 2.73 and 2.62 mV, and phase_margin at fast fell from 61.8 to
       57.8 deg (doc/notes/core-offset.md, fifth iteration, with every attempt).
     - offset_sigma, offset_sigma_bottom and offset_sigma_top at tt; `make offset100` (README).
   * - E1
     - While disabled the generator pulled the reference pin to 0.2 V, so on enable the bench's 10 uA
       alone lifted it to the stack, 0.15 us for each pF. With 20 pF on the pin the startup bench at
       slow_cold gave 4,963 ns against 1,000 ns.
     - serious
     - The stack conducts in both modes and while disabled. Each output is its cascode on the pin over
       a mirror in two halves, with the enable switch under the cascode and the mode switch on the
       second half, so the pin moves by less than 0.2 mV on any edge. Switching the cascode gates and
       keeping the parallel half stack for slow mode was tried first and failed the mode changes, 1.8
       to 2.4 us, since halving the stack's current moved the pin by 0.18 V
       (doc/notes/bias-reference-pin.md). Every port bench carries 20 pF on the pin
       (benches/fixture/board.inc). enable_settling is 148.5 to 207.5 ns over the five corners in
       the sign-off run of 5459fc0, and the bias lines carry 0.2 to 0.4 nA while disabled (signoff sim).
     - enable_settling at every corner, with 20 pF on the pin.
   * - W1
     - The P pair's eleven n-wells on tail_p (488 um2, 309 um of edge) carry no capacitance in the
       extracted netlist, 10.5 fF on tail_p where the kit's junction gives 125 to 165 fF.
     - moderate
     - signoff's match refuses an own extraction with the kit's ddnwpsub junction, so the item stays
       open as a 'tool:' row (well_junction in signoff/pending). `make wells` stands in: it measures
       each well from the GDS (layout/wells.py), adds one ddnwpsub a well to Magic's netlist and runs
       slot_fast at fast and slot_slow at slow_cold on it. On 80a03a2 the junction moved slot_fast at
       fast from 0.368 to 0.373% and slot_slow at tt from 0.250 to 0.116% (doc/notes/pair-well-junction.md).
     - `make wells`, outside CI (README).
   * - D7
     - The extraction gives each finger an instance of its own, and the kit draws its dl and dw once
       an instance, so the extracted core's offset is lower than its schematic's with no change in the
       drawing.
     - minor
     - No fix: the drawn fingers are the devices and the sign-off simulates them. The README gives the
       offset bench on the schematic and on the extracted core side by side, each with its run.
     - The offset bench on both netlists at tt (README).
   * - C2
     - Phase margin 52.6 deg with ss devices, bcs passives, 3.0 V and 125 C, fast mode, vmid + 0.15 V.
     - moderate
     - Open: larger Miller capacitors slowed settling, more quiescent current takes supply_fast to its limit. The
       bench now reads a read's loop by double injection.
     - phase_margin_slow_bcs, pending.
   * - T1
     - The datasheet gave no sampling time after clk and misnamed the slot error's reference.
     - minor
     - Its Timing of out gives the window after the rising clk; Settling names the reference cell.
     - The datasheet.
