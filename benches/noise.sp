Arkod output noise estimate: read path at its idle operating point, bus biased through the reset switch
.include ../analog/storage_array.sp
.include ../analog/readout_port.sp
.include fixture/board.inc
.include fixture/bias.inc

* CONTROL
* idle levels from kit inverters: bus reset and track on, hold and every select off
vhigh high 0 {vdd_logic}
xinv_on on_low high vdd_logic 0 sg13g2_inv_1
xinv_reset reset_l on_low vdd_logic 0 sg13g2_inv_1
xinv_track track_l on_low vdd_logic 0 sg13g2_inv_1
xinv_enable enable_l on_low vdd_logic 0 sg13g2_inv_1
xinv_off off_high on_low vdd_logic 0 sg13g2_inv_1
xinv_hold hold_l off_high vdd_logic 0 sg13g2_inv_1
xinv_slow slow_l off_high vdd_logic 0 sg13g2_inv_1
xinv_select select_low off_high vdd_logic 0 sg13g2_inv_1
vboard_sample board_sample board_mid dc 0 ac 1

* READ PATH
xdut board_sample board_sample board_sample board_sample board_sample board_sample board_sample
+ board_sample board_sample board_sample board_sample board_sample board_sample board_sample
+ board_sample board_sample board_sample board_sample board_sample board_sample board_sample
+ board_sample board_sample board_sample board_sample board_sample board_sample board_sample
+ board_sample board_sample board_sample board_sample out vmid select_low select_low select_low
+ select_low select_low select_low select_low select_low select_low select_low select_low select_low
+ select_low select_low select_low select_low select_low select_low select_low select_low select_low
+ select_low select_low select_low select_low select_low select_low select_low select_low select_low
+ select_low select_low reset_l track_l hold_l ib1 ib2 ib3 ib4 vdd vdd_logic 0 readout_port

* OPERATING POINT
* start the solver with hold released, where the follower has DC feedback
.nodeset v(xdut.hold)=0 v(xdut.hold_b)={vdd} v(out)={vdd/2} v(xdut.bus)={vdd/2} v(xdut.vref)={vdd/2}
+ v(vmid)={vdd/2} v(xdut.xcore.inn)={vdd/2} v(xdut.xshift_hold.x)={vdd} v(xdut.xshift_hold.y)=0
+ v(xdut.xshift_hold.b)=0 v(xdut.xshift_hold.c)={vdd}
* The operating point starts with gmin stepping. A plain Newton solve does not converge here, and at
* -40 C its first ordering of the sparse matrix leaves 16 to 20 times the fill-in, which every later
* iteration and every noise frequency pays for (doc/notes/static-benches-cpu.md).
.option noopiter keepopinfo

.control
set num_threads=1
noise v(out) vboard_sample dec 20 1e4 1e9

* IDLE POINT
* keepopinfo leaves the noise analysis's own operating point in the plot op1, so the deck solves it
* once. It goes to noise.txt too, so that the post script can refuse a point away from idle.
setplot op1
print v(out) v(vmid) v(xdut.bus)
let out_op = v(out)
let vmid_op = v(vmid)
set out_op = "$&out_op"
set vmid_op = "$&vmid_op"

setplot noise2
let core_uv = onoise_total * 1e6
echo "core_noise_uv = $&core_uv" > noise.txt
echo "out_op_v = $out_op" >> noise.txt
echo "vmid_op_v = $vmid_op" >> noise.txt
rusage all
.endc
.end
