Arkod bias and driver start-up: enable steps in both modes and mode changes both ways
.include ../analog/storage_array.sp
.include ../analog/readout_port.sp
.include fixture/board.inc
.include fixture/bias.inc
.include stim/startup.inc

* READ PATH
xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+ in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 out vmid sel_l0 sel_l1 sel_l2
+ sel_l3 sel_l4 sel_l5 sel_l6 sel_l7 sel_l8 sel_l9 sel_l10 sel_l11 sel_l12 sel_l13 sel_l14 sel_l15
+ sel_l16 sel_l17 sel_l18 sel_l19 sel_l20 sel_l21 sel_l22 sel_l23 sel_l24 sel_l25 sel_l26 sel_l27
+ sel_l28 sel_l29 sel_l30 sel_l31 reset_l track_l hold_l ib1 ib2 ib3 ib4 vdd vdd_logic 0 readout_port

.include fixture/power_up.inc

* TOLERANCE
* The deck keeps the header's reltol 1e-4. At 1e-3 it stopped with "timestep too small" on vdd, at tt
* 41 ns into the power-up and, with the power-up at 1e-4, at slow_cold 100 ns after enable fell in
* slow mode (doc/notes/static-benches-cpu.md).
.tran 1n {startup_end} 0 5n uic
.control
set num_threads=1
save v(enable_l) v(slow_l) v(vdd_logic) v(iref) i(vsupply) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
run
rusage all
let enable_in = v(enable_l)
let slow_in = v(slow_l)
let logic = v(vdd_logic)
let pin = v(iref)
let supply_current = -i(vsupply)
let bias1 = i(vsense1)
let bias2 = i(vsense2)
let bias3 = i(vsense3)
let bias4 = i(vsense4)
linearize enable_in slow_in logic pin supply_current bias1 bias2 bias3 bias4
set wr_vecnames
set wr_singlescale
wrdata startup.txt enable_in slow_in logic pin supply_current bias1 bias2 bias3 bias4
.endc
.end
