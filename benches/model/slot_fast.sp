Arkod slot error in fast mode for the port model, cells 0 to 4 read on the read path with bench-driven control
.include signoff_setup.inc
* The run folder holds signoff_setup.inc with the corner's header, the cells and the kit's standard
* cells, and model_slot.inc: a copy of benches/stim/model_slot.inc, or one that benches/stimulus.py
* model_slot wrote with the sequencer's edges at the corner. ngspice looks for an include in the run
* folder first and then beside the including file, so the other paths resolve from benches/model as
* long as the run folder has no files of the same paths.
.include ../../analog/storage_array.sp
.include ../../analog/readout_port.sp
.include ../fixture/board.inc
.include ../fixture/bias.inc
.include model_slot.inc

* READ PATH
xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+ in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 out vmid sel_l0 sel_l1 sel_l2
+ sel_l3 sel_l4 sel_l5 sel_l6 sel_l7 sel_l8 sel_l9 sel_l10 sel_l11 sel_l12 sel_l13 sel_l14 sel_l15
+ sel_l16 sel_l17 sel_l18 sel_l19 sel_l20 sel_l21 sel_l22 sel_l23 sel_l24 sel_l25 sel_l26 sel_l27
+ sel_l28 sel_l29 sel_l30 sel_l31 reset_l track_l hold_l ib1 ib2 ib3 ib4 vdd vdd_logic 0 readout_port

.include ../fixture/power_up.inc

.tran 0.05n {read_end} 0 10n uic
.include ../fixture/time_step.inc

* TOLERANCE
* reltol 1e-3 as in slot_fast, so that the two decks' figures compare.
.option reltol=1e-3

.control
set num_threads=1
save v(out) v(board_mid) v(vdd_logic)
let k = 0
while k < read_count
  save v(in$&k) v(sel_l$&k)
  let k = k + 1
end
run

* WRITTEN SAMPLES
let k = 0
while k < read_count
  meas tran written find v(in$&k) at=$&written_at
  meas tran middle find v(board_mid) at=$&written_at
  let offset = written - middle
  echo "sample $&k $&offset" >> written.txt
  let k = k + 1
end

* SELECTS AND OUTPUT
let sel_any = 0 * v(out)
let sel_index = 0 * v(out)
let k = 0
while k < read_count
  let sel_any = sel_any + v(sel_l$&k)
  let sel_index = sel_index + (k + 1) * v(sel_l$&k)
  let k = k + 1
end
let out = v(out)
let logic = v(vdd_logic)
linearize out sel_any sel_index logic
set wr_vecnames
set wr_singlescale
wrdata slot.txt out sel_any sel_index logic
rusage all
.endc
.end
