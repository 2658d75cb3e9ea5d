level shifter with vdd up before vdd_logic
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter.sp
.include ../../analog/storage_cell.sp

* SUPPLIES
* vdd ramps over 1 us, vdd_logic follows at 2 us and is removed again at 4 us
vdd vdd 0 pwl(0 0 1u {vdd})
vlog vdd_logic 0 pwl(0 0 2u 0 2.5u {vdd_logic} 4u {vdd_logic} 4.5u 0)
vss vss 0 0

* LOGIC DRIVE
* select held low while vdd_logic comes up, then asserted at 3 us
vp p 0 pwl(0 0 2u 0 2.5u {vdd_logic} 3u {vdd_logic} 3.001u 0)
xinv sel_l p vdd_logic vss sg13g2_inv_1

* SHIFTER AND LOAD
xls sel_l sel sel_b vdd vdd_logic vss level_shifter
csel sel vss 3f                         $ wire estimate
cselb sel_b vss 3f                      $ wire estimate
vmid mid 0 {vdd/2}
rbus bus mid 1e6
xcell mid bus sel sel_b vdd vss vdd vss storage_cell

.control
set num_threads=1
option method=gear reltol=1e-4
save sel sel_b vdd#branch
tran 2n 5u
meas tran sel_peak_v max v(sel) from=0 to=2.9u
meas tran sel_b_low_v min v(sel_b) from=1u to=2.9u
meas tran nologic_out_v find v(sel) at=1.9u
meas tran nologic_out_b_v find v(sel_b) at=1.9u
meas tran nologic_ua avg i(vdd) from=1.8u to=2u
meas tran asserted_out_v find v(sel) at=3.5u
meas tran removed_out_v find v(sel) at=5u
meas tran removed_out_b_v find v(sel_b) at=5u
.endc
.end
