Arkod slot error in fast mode, full-scale changes against held references, whole port on transistors
.include ../analog/storage_array.sp
.include ../analog/readout_port.sp
.include ../analog/arkod.sp
.include ../build/sequencer/sequencer.spice
.include fixture/board.inc
.include stim/slot_fast.inc

* PORT
xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+ in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 out vmid iref clk reset_n start mode
+ enable busy ready vdd vdd_logic 0 arkod
cbusy busy 0 10f
cready ready 0 10f

* POWER-UP
* The run starts from a power-up rather than an operating point, because the sequencer's reset
* holds the bias off and the operating point of the disabled core does not converge. The big
* capacitors start at mid-supply so that the board's 100 nF needs no 50 us to charge. The reservoir
* starts at its inner node too, behind the kit's 55 mOhm; started at the outer node alone, it drew
* 66 pC from the board's capacitor and left vmid 0.66 mV low for the whole run.
.ic v(vmid_board)={vdd/2} v(vmid)={vdd/2} v(xdut.xport.vref)={vdd/2} v(xdut.xport.xarray.xcres.1)={vdd/2}
+ v(xdut.xport.bus)={vdd/2} v(out)={vdd/2}
.tran 0.05n {frame_end} 0 10n uic
.include fixture/time_step.inc

* TOLERANCE
* The whole port with its sequencer runs at reltol 1e-3, which cuts its CPU time 2.5 to 3 times.
* Against 1e-4 at tt, the slot error of slot_fast moved from 0.103% to 0.105% of full scale and the
* select delay of frame_fast by 65 ps, so a figure within 0.05% of its limit is not conclusive here.
.option reltol=1e-3
.include fixture/port_run.inc
.end
