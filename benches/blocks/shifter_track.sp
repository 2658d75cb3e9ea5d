level shifter for track with the write switches of 32 cells as load
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter_strong.sp
.include ../../analog/storage_cell.sp

* SUPPLIES
vdd vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vss vss 0 0

* LOGIC DRIVE
vp p 0 pulse(0 {vdd_logic} 5n 0.2n 0.2n 20n 50n)
xinv track_l p vdd_logic vss sg13g2_inv_1

* SHIFTER AND LOAD
vshifter vdd_shifter vdd 0
xls track_l track track_b vdd_shifter vdd_logic vss level_shifter_strong
ctrack track vss 100f                   $ wire estimate, both rows
ctrack_b track_b vss 100f               $ wire estimate, both rows
vmid mid 0 {vdd/2}
vsel_off sel_off 0 0
vsel_on sel_on 0 {vdd}
xcell0 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell1 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell2 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell3 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell4 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell5 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell6 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell7 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell8 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell9 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell10 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell11 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell12 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell13 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell14 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell15 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell16 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell17 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell18 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell19 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell20 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell21 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell22 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell23 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell24 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell25 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell26 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell27 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell28 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell29 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell30 mid mid sel_off sel_on track track_b vdd vss storage_cell
xcell31 mid mid sel_off sel_on track track_b vdd vss storage_cell

.control
set num_threads=1
option method=gear reltol=1e-4
save track_l track track_b vdd vdd_logic vshifter#branch vdd#branch
tran 5p 50n
let half_logic = v(vdd_logic)[0]/2
let half_vdd = v(vdd)[0]/2
meas tran on_out trig v(track_l) val=$&half_logic rise=1 targ v(track) val=$&half_vdd rise=1
meas tran on_out_b trig v(track_l) val=$&half_logic rise=1 targ v(track_b) val=$&half_vdd fall=1
meas tran off_out trig v(track_l) val=$&half_logic fall=1 targ v(track) val=$&half_vdd fall=1
meas tran off_out_b trig v(track_l) val=$&half_logic fall=1 targ v(track_b) val=$&half_vdd rise=1
meas tran i_off avg i(vshifter) from=18n to=24n
meas tran i_on avg i(vshifter) from=42n to=48n
let on_slow = (on_out+on_out_b+abs(on_out-on_out_b))/2
let off_slow = (off_out+off_out_b+abs(off_out-off_out_b))/2
let delay_ns = (on_slow+off_slow+abs(on_slow-off_slow))/2*1e9
let on_skew = abs(on_out-on_out_b)
let off_skew = abs(off_out-off_out_b)
let skew_ns = (on_skew+off_skew+abs(on_skew-off_skew))/2*1e9
let static_ua = (abs(i_off)+abs(i_on)+abs(abs(i_off)-abs(i_on)))/2*1e6
print delay_ns skew_ns static_ua
.endc
.end
