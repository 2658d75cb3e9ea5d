Arkod input-referred offset, mid-scale sample written, read and held, bench-driven control
.include ../analog/storage_array.sp
.include ../analog/readout_port.sp
.include fixture/board.inc
.include fixture/bias.inc
.include stim/offset.inc

* READ PATH
xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+ in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 out vmid sel_l0 sel_l1 sel_l2
+ sel_l3 sel_l4 sel_l5 sel_l6 sel_l7 sel_l8 sel_l9 sel_l10 sel_l11 sel_l12 sel_l13 sel_l14 sel_l15
+ sel_l16 sel_l17 sel_l18 sel_l19 sel_l20 sel_l21 sel_l22 sel_l23 sel_l24 sel_l25 sel_l26 sel_l27
+ sel_l28 sel_l29 sel_l30 sel_l31 reset_l track_l hold_l ib1 ib2 ib3 ib4 vdd vdd_logic 0 readout_port

.include fixture/power_up.inc

* TIME STEP
* The step limit is 10 ns, so the write phase after the power-up and the 300 ns final hold run in
* long steps, while the power-up, the track fall and the read edges keep the short steps that the
* tolerance sets by itself. The deck has no pacer: at reltol 1e-4 the sine of fixture/time_step.inc
* held the step near 0.18 ns (doc/notes/benches-cpu-time.md). fixture/static_run.inc runs the
* power-up at reltol 1e-4 and the rest at 1e-3 (doc/notes/static-benches-cpu.md).
.tran 0.05n {read_end} 0 10n uic
.include fixture/static_run.inc
.end
