level shifter with one read switch as load
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter.sp
.include ../../analog/storage_cell.sp

* SUPPLIES
vdd vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vss vss 0 0

* LOGIC DRIVE
vp p 0 pulse({vdd_logic} 0 5n 0.2n 0.2n 20n 50n)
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
save sel_l sel sel_b vdd vdd_logic vdd#branch
tran 5p 50n
let half_logic = v(vdd_logic)[0]/2
let half_vdd = v(vdd)[0]/2
meas tran on_out trig v(sel_l) val=$&half_logic rise=1 targ v(sel) val=$&half_vdd rise=1
meas tran on_out_b trig v(sel_l) val=$&half_logic rise=1 targ v(sel_b) val=$&half_vdd fall=1
meas tran off_out trig v(sel_l) val=$&half_logic fall=1 targ v(sel) val=$&half_vdd fall=1
meas tran off_out_b trig v(sel_l) val=$&half_logic fall=1 targ v(sel_b) val=$&half_vdd rise=1
meas tran i_high avg i(vdd) from=18n to=24n
meas tran i_low avg i(vdd) from=42n to=48n
let on_slow = (on_out+on_out_b+abs(on_out-on_out_b))/2
let off_slow = (off_out+off_out_b+abs(off_out-off_out_b))/2
let delay_ns = (on_slow+off_slow+abs(on_slow-off_slow))/2*1e9
let on_skew = abs(on_out-on_out_b)
let off_skew = abs(off_out-off_out_b)
let skew_ns = (on_skew+off_skew+abs(on_skew-off_skew))/2*1e9
let static_ua = (abs(i_high)+abs(i_low)+abs(abs(i_high)-abs(i_low)))/2*1e6
print delay_ns skew_ns static_ua
.endc
.end
