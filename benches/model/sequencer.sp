Arkod model: sequencer edge times in fast-mode read slots, synthesised netlist alone
.include signoff_setup.inc
.include ../../build/sequencer/sequencer.spice

.param slot=28.1n
.param fast_period={slot/4}
.param fast_cycles=46                              $ ready on rise 39 at tt, start taken on rise 46
.param switch_time={fast_cycles*fast_period}
.csparam hold_edge={fast_cycles+1}                 $ clk rise number of the hold edge
.csparam slot_one={switch_time+2*slot}             $ start of read slot 1
.csparam switch_time={switch_time}

* SUPPLIES
vhigh vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* CLOCK
* The ready wait runs on a 4x clock. Start is taken on the last fast edge, the first slot edge
* is the hold edge, and read slot k opens on slot edge k + 1.
vclk_fast clk_mid 0 pulse(0 {vdd_logic} 0 0.2n 0.2n {fast_period/2-0.2n} {fast_period} {fast_cycles})
vclk_slot clk_drive clk_mid pulse(0 {vdd_logic} {switch_time} 0.2n 0.2n {slot/2-0.2n} {slot})
rclk clk_drive clk 50

* CONTROLS
vreset reset_drive 0 pwl(0 0 3n 0 3.2n {vdd_logic})
venable enable_drive 0 {vdd_logic}
vmode mode_drive 0 0
vstart start_drive 0 pwl(0 0 {switch_time-1.5*fast_period} 0 {switch_time-1.5*fast_period+0.2n} {vdd_logic}
+ {switch_time-0.5*fast_period} {vdd_logic} {switch_time-0.5*fast_period+0.2n} 0)
rreset reset_drive reset_n 50
renable enable_drive enable 50
rmode mode_drive mode 50
rstart start_drive start 50

* SEQUENCER
xsequencer vdd_logic 0 clk reset_n start mode enable busy ready track reset_l hold_l slow_l enable_l
+ sel_l0 sel_l1 sel_l2 sel_l3 sel_l4 sel_l5 sel_l6 sel_l7 sel_l8 sel_l9 sel_l10 sel_l11 sel_l12
+ sel_l13 sel_l14 sel_l15 sel_l16 sel_l17 sel_l18 sel_l19 sel_l20 sel_l21 sel_l22 sel_l23 sel_l24
+ sel_l25 sel_l26 sel_l27 sel_l28 sel_l29 sel_l30 sel_l31 sequencer

* LEVEL SHIFTERS
* Real shifters on the lines whose edges are measured, because the input of a shifter is mostly the
* gate of its 12 um latch pull-down, whose Miller charge a fixed capacitor would miss. Their outputs
* stay open, as the switch gates reach the input only through two inverter stages. The other outputs
* do not switch in the measured slot and the supplies are ideal, so they stay unloaded.
xshift_reset reset_l reset reset_b vdd vdd_logic 0 level_shifter
xshift_hold hold_l hold hold_b vdd vdd_logic 0 level_shifter
xshift_sel0 sel_l0 sel0 sel_b0 vdd vdd_logic 0 level_shifter
xshift_sel1 sel_l1 sel1 sel_b1 vdd vdd_logic 0 level_shifter

* RUN
* The run starts from a power-up with uic, because the operating point needs source stepping and
* took 110 s of CPU at tt. It ends before clk falls in read slot 1.
.tran 0.02n {switch_time+2*slot+8n} 0 2n uic

.control
set num_threads=1
save v(clk) v(vdd_logic) v(reset_l) v(hold_l) v(sel_l0) v(sel_l1)

* TOLERANCE WINDOW
* The ready wait only has to count, so the run up to 2 ns before start is sampled takes reltol 2e-3
* and trtol 40, and the frame the header's reltol 1e-4. At reltol 1e-2 ready rose two edges late.
* With the loose window reaching into read slot 0, select 0 fell at a falling clock edge at slow
* (ss, 1.08 V, 125 C) and select 1 never rose.
let tight_from = switch_time - 2e-9
option reltol=2e-3 trtol=40
stop when time > $&tight_from
run
delete all
option reltol=1e-4 trtol=7
resume

let logic = -1
meas tran logic find v(vdd_logic) at=1n
let half = logic / 2
let first = hold_edge + 2
let edge = -1
meas tran edge when v(clk)=$&half rise=$&first

* READ SLOT 1
* Slot 0 has neither a bus_reset rise nor a previous select. Every later slot switches the same
* gates with the same loads: over slots 1 to 4 at tt each edge spread by 1.7 ps at most, so
* one slot stands for all of them.
let bus_reset_rise = -1
let bus_reset_fall = -1
let core_hold_rise = -1
let core_hold_fall = -1
let select_fall = -1
let select_rise = -1
meas tran bus_reset_rise when v(reset_l)=$&half rise=1 td=$&edge
meas tran bus_reset_fall when v(reset_l)=$&half fall=1 td=$&edge
meas tran core_hold_rise when v(hold_l)=$&half rise=1 td=$&edge
meas tran core_hold_fall when v(hold_l)=$&half fall=1 td=$&edge
meas tran select_fall when v(sel_l0)=$&half fall=1 td=$&edge
meas tran select_rise when v(sel_l1)=$&half rise=1 td=$&edge

* missing edges
let missing = (logic lt 0) + (edge lt 0) + (bus_reset_rise lt 0) + (bus_reset_fall lt 0)
let missing = missing + (core_hold_rise lt 0) + (core_hold_fall lt 0) + (select_fall lt 0) + (select_rise lt 0)
let bus_reset_rise = (bus_reset_rise - edge) * 1e9
let bus_reset_fall = (bus_reset_fall - edge) * 1e9
let core_hold_rise = (core_hold_rise - edge) * 1e9
let core_hold_fall = (core_hold_fall - edge) * 1e9
let select_fall = (select_fall - edge) * 1e9
let select_rise = (select_rise - edge) * 1e9

* RESULTS
if missing gt 0
  echo "missing_edges = $&missing" > sequencer.txt
else
  echo "bus_reset_rise = $&bus_reset_rise" > sequencer.txt
  echo "bus_reset_fall = $&bus_reset_fall" >> sequencer.txt
  echo "core_hold_rise = $&core_hold_rise" >> sequencer.txt
  echo "core_hold_fall = $&core_hold_fall" >> sequencer.txt
  echo "select_fall = $&select_fall" >> sequencer.txt
  echo "select_rise = $&select_rise" >> sequencer.txt
end
rusage all
.endc
.end
