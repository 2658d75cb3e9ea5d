storage array testbench
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter.sp
.include ../../analog/level_shifter_strong.sp
.include ../../analog/storage_cell.sp
.include ../../analog/storage_array.sp

* SUPPLIES
vdd vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vss vss 0 0

* VMID THROUGH BOARD AND BOND WIRE
vboard board_source 0 {vdd/2}
rboard board_source board 500
cboard board 0 100n
lbond board vmid 2n

* SAMPLE INPUTS
* cells 0 to 7 hold +1.3, -1.3, 0, -1.3, -0.65, 0, +0.65, +1.3 V about vmid, the rest vmid
vin0 source0 0 {vdd/2+1.3}
rin0 source0 in0 500
vin1 source1 0 {vdd/2-1.3}
rin1 source1 in1 500
vin2 source2 0 {vdd/2}
rin2 source2 in2 500
vin3 source3 0 {vdd/2-1.3}
rin3 source3 in3 500
vin4 source4 0 {vdd/2-0.65}
rin4 source4 in4 500
vin5 source5 0 {vdd/2}
rin5 source5 in5 500
vin6 source6 0 {vdd/2+0.65}
rin6 source6 in6 500
vin7 source7 0 {vdd/2+1.3}
rin7 source7 in7 500
vin8 source8 0 {vdd/2}
rin8 source8 in8 500
vin9 source9 0 {vdd/2}
rin9 source9 in9 500
vin10 source10 0 {vdd/2}
rin10 source10 in10 500
vin11 source11 0 {vdd/2}
rin11 source11 in11 500
vin12 source12 0 {vdd/2}
rin12 source12 in12 500
vin13 source13 0 {vdd/2}
rin13 source13 in13 500
vin14 source14 0 {vdd/2}
rin14 source14 in14 500
vin15 source15 0 {vdd/2}
rin15 source15 in15 500
vin16 source16 0 {vdd/2}
rin16 source16 in16 500
vin17 source17 0 {vdd/2}
rin17 source17 in17 500
vin18 source18 0 {vdd/2}
rin18 source18 in18 500
vin19 source19 0 {vdd/2}
rin19 source19 in19 500
vin20 source20 0 {vdd/2}
rin20 source20 in20 500
vin21 source21 0 {vdd/2}
rin21 source21 in21 500
vin22 source22 0 {vdd/2}
rin22 source22 in22 500
vin23 source23 0 {vdd/2}
rin23 source23 in23 500
vin24 source24 0 {vdd/2}
rin24 source24 in24 500
vin25 source25 0 {vdd/2}
rin25 source25 in25 500
vin26 source26 0 {vdd/2}
rin26 source26 in26 500
vin27 source27 0 {vdd/2}
rin27 source27 in27 500
vin28 source28 0 {vdd/2}
rin28 source28 in28 500
vin29 source29 0 {vdd/2}
rin29 source29 in29 500
vin30 source30 0 {vdd/2}
rin30 source30 in30 500
vin31 source31 0 {vdd/2}
rin31 source31 in31 500

* LOGIC DRIVE
* Slot edges at 20 ns and every 28.1 ns after. Each slot has a 1.3 ns reset input pulse,
* and select k rises 3.0 ns after edge k so that the bus can be probed between the two.
vtrack track_source 0 pwl(0 0 10.0n 0 10.2n {vdd_logic})
vreset reset_source 0 pwl(0 0 21.3n 0 21.5n {vdd_logic} 48.1n {vdd_logic} 48.3n 0 49.4n 0 49.6n {vdd_logic} 76.2n {vdd_logic} 76.4n 0 77.5n 0 77.7n {vdd_logic} 104.3n {vdd_logic} 104.5n 0 105.6n 0 105.8n {vdd_logic} 132.4n {vdd_logic} 132.6n 0 133.7n 0 133.9n {vdd_logic} 160.5n {vdd_logic} 160.7n 0 161.8n 0 162.0n {vdd_logic} 188.6n {vdd_logic} 188.8n 0 189.9n 0 190.1n {vdd_logic} 216.7n {vdd_logic} 216.9n 0 218.0n 0 218.2n {vdd_logic} 244.8n {vdd_logic} 245.0n 0 246.1n 0 246.3n {vdd_logic})
xtrack_inv track_l track_source vdd_logic vss sg13g2_inv_1
xreset_inv reset_l reset_source vdd_logic vss sg13g2_inv_1
vsel0 sel_source0 0 pwl(0 {vdd_logic} 23.0n {vdd_logic} 23.2n 0 48.3n 0 48.5n {vdd_logic})
xsel_inv0 sel_l0 sel_source0 vdd_logic vss sg13g2_inv_1
vsel1 sel_source1 0 pwl(0 {vdd_logic} 51.1n {vdd_logic} 51.3n 0 76.4n 0 76.6n {vdd_logic})
xsel_inv1 sel_l1 sel_source1 vdd_logic vss sg13g2_inv_1
vsel2 sel_source2 0 pwl(0 {vdd_logic} 79.2n {vdd_logic} 79.4n 0 104.5n 0 104.7n {vdd_logic})
xsel_inv2 sel_l2 sel_source2 vdd_logic vss sg13g2_inv_1
vsel3 sel_source3 0 pwl(0 {vdd_logic} 107.3n {vdd_logic} 107.5n 0 132.6n 0 132.8n {vdd_logic})
xsel_inv3 sel_l3 sel_source3 vdd_logic vss sg13g2_inv_1
vsel4 sel_source4 0 pwl(0 {vdd_logic} 135.4n {vdd_logic} 135.6n 0 160.7n 0 160.9n {vdd_logic})
xsel_inv4 sel_l4 sel_source4 vdd_logic vss sg13g2_inv_1
vsel5 sel_source5 0 pwl(0 {vdd_logic} 163.5n {vdd_logic} 163.7n 0 188.8n 0 189.0n {vdd_logic})
xsel_inv5 sel_l5 sel_source5 vdd_logic vss sg13g2_inv_1
vsel6 sel_source6 0 pwl(0 {vdd_logic} 191.6n {vdd_logic} 191.8n 0 216.9n 0 217.1n {vdd_logic})
xsel_inv6 sel_l6 sel_source6 vdd_logic vss sg13g2_inv_1
vsel7 sel_source7 0 pwl(0 {vdd_logic} 219.7n {vdd_logic} 219.9n 0 245.0n 0 245.2n {vdd_logic})
xsel_inv7 sel_l7 sel_source7 vdd_logic vss sg13g2_inv_1
vsel8 sel_source8 0 {vdd_logic}
xsel_inv8 sel_l8 sel_source8 vdd_logic vss sg13g2_inv_1
vsel9 sel_source9 0 {vdd_logic}
xsel_inv9 sel_l9 sel_source9 vdd_logic vss sg13g2_inv_1
vsel10 sel_source10 0 {vdd_logic}
xsel_inv10 sel_l10 sel_source10 vdd_logic vss sg13g2_inv_1
vsel11 sel_source11 0 {vdd_logic}
xsel_inv11 sel_l11 sel_source11 vdd_logic vss sg13g2_inv_1
vsel12 sel_source12 0 {vdd_logic}
xsel_inv12 sel_l12 sel_source12 vdd_logic vss sg13g2_inv_1
vsel13 sel_source13 0 {vdd_logic}
xsel_inv13 sel_l13 sel_source13 vdd_logic vss sg13g2_inv_1
vsel14 sel_source14 0 {vdd_logic}
xsel_inv14 sel_l14 sel_source14 vdd_logic vss sg13g2_inv_1
vsel15 sel_source15 0 {vdd_logic}
xsel_inv15 sel_l15 sel_source15 vdd_logic vss sg13g2_inv_1
vsel16 sel_source16 0 {vdd_logic}
xsel_inv16 sel_l16 sel_source16 vdd_logic vss sg13g2_inv_1
vsel17 sel_source17 0 {vdd_logic}
xsel_inv17 sel_l17 sel_source17 vdd_logic vss sg13g2_inv_1
vsel18 sel_source18 0 {vdd_logic}
xsel_inv18 sel_l18 sel_source18 vdd_logic vss sg13g2_inv_1
vsel19 sel_source19 0 {vdd_logic}
xsel_inv19 sel_l19 sel_source19 vdd_logic vss sg13g2_inv_1
vsel20 sel_source20 0 {vdd_logic}
xsel_inv20 sel_l20 sel_source20 vdd_logic vss sg13g2_inv_1
vsel21 sel_source21 0 {vdd_logic}
xsel_inv21 sel_l21 sel_source21 vdd_logic vss sg13g2_inv_1
vsel22 sel_source22 0 {vdd_logic}
xsel_inv22 sel_l22 sel_source22 vdd_logic vss sg13g2_inv_1
vsel23 sel_source23 0 {vdd_logic}
xsel_inv23 sel_l23 sel_source23 vdd_logic vss sg13g2_inv_1
vsel24 sel_source24 0 {vdd_logic}
xsel_inv24 sel_l24 sel_source24 vdd_logic vss sg13g2_inv_1
vsel25 sel_source25 0 {vdd_logic}
xsel_inv25 sel_l25 sel_source25 vdd_logic vss sg13g2_inv_1
vsel26 sel_source26 0 {vdd_logic}
xsel_inv26 sel_l26 sel_source26 vdd_logic vss sg13g2_inv_1
vsel27 sel_source27 0 {vdd_logic}
xsel_inv27 sel_l27 sel_source27 vdd_logic vss sg13g2_inv_1
vsel28 sel_source28 0 {vdd_logic}
xsel_inv28 sel_l28 sel_source28 vdd_logic vss sg13g2_inv_1
vsel29 sel_source29 0 {vdd_logic}
xsel_inv29 sel_l29 sel_source29 vdd_logic vss sg13g2_inv_1
vsel30 sel_source30 0 {vdd_logic}
xsel_inv30 sel_l30 sel_source30 vdd_logic vss sg13g2_inv_1
vsel31 sel_source31 0 {vdd_logic}
xsel_inv31 sel_l31 sel_source31 vdd_logic vss sg13g2_inv_1

* ARRAY
xa in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ bus vmid vref
+ sel_l0 sel_l1 sel_l2 sel_l3 sel_l4 sel_l5 sel_l6 sel_l7 sel_l8 sel_l9 sel_l10 sel_l11 sel_l12 sel_l13 sel_l14 sel_l15 sel_l16 sel_l17 sel_l18 sel_l19 sel_l20 sel_l21 sel_l22 sel_l23 sel_l24 sel_l25 sel_l26 sel_l27 sel_l28 sel_l29 sel_l30 sel_l31
+ reset_l track_l vdd vdd_logic vss storage_array

* CELL CAPACITANCE PROBE
iprobe 0 xa.xc20.cell dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4

ac lin 1 1meg 1meg
let cell_pf = imag(1/v(xa.xc20.cell))/(2*pi*1e6)*1e12

save vdd vdd_logic board bus xa.track xa.track_b xa.reset xa.reset_b track_l reset_l sel_l1 xa.sel1 xa.sel_b1 xa.xc0.cell xa.xc1.cell xa.xc2.cell xa.xc3.cell xa.xc4.cell xa.xc5.cell xa.xc6.cell xa.xc7.cell
tran 20p 276.4n
let half_logic = v(vdd_logic)[0]/2
let half_vdd = v(vdd)[0]/2
let vmid = v(board)[0]

* shifter delays with their real loads
meas tran track_out trig v(track_l) val=$&half_logic fall=1 targ v(xa.track) val=$&half_vdd fall=1
meas tran track_out_b trig v(track_l) val=$&half_logic fall=1 targ v(xa.track_b) val=$&half_vdd rise=1
meas tran reset_on_out trig v(reset_l) val=$&half_logic rise=1 targ v(xa.reset) val=$&half_vdd rise=1
meas tran reset_on_out_b trig v(reset_l) val=$&half_logic rise=1 targ v(xa.reset_b) val=$&half_vdd fall=1
meas tran reset_off_out trig v(reset_l) val=$&half_logic fall=2 targ v(xa.reset) val=$&half_vdd fall=2
meas tran reset_off_out_b trig v(reset_l) val=$&half_logic fall=2 targ v(xa.reset_b) val=$&half_vdd rise=2
meas tran select_on_out trig v(sel_l1) val=$&half_logic rise=1 targ v(xa.sel1) val=$&half_vdd rise=1
meas tran select_on_out_b trig v(sel_l1) val=$&half_logic rise=1 targ v(xa.sel_b1) val=$&half_vdd fall=1
meas tran select_off_out trig v(sel_l1) val=$&half_logic fall=1 targ v(xa.sel1) val=$&half_vdd fall=1
meas tran select_off_out_b trig v(sel_l1) val=$&half_logic fall=1 targ v(xa.sel_b1) val=$&half_vdd rise=1
meas tran reset_width trig v(xa.reset) val=$&half_vdd rise=1 targ v(xa.reset) val=$&half_vdd fall=2

* held samples, bus after each reset, bus after each read
meas tran tracked0 find v(xa.xc0.cell) at=9n
meas tran held0 find v(xa.xc0.cell) at=20.0n
meas tran tracked1 find v(xa.xc1.cell) at=9n
meas tran held1 find v(xa.xc1.cell) at=20.0n
meas tran tracked2 find v(xa.xc2.cell) at=9n
meas tran held2 find v(xa.xc2.cell) at=20.0n
meas tran tracked3 find v(xa.xc3.cell) at=9n
meas tran held3 find v(xa.xc3.cell) at=20.0n
meas tran tracked4 find v(xa.xc4.cell) at=9n
meas tran held4 find v(xa.xc4.cell) at=20.0n
meas tran tracked5 find v(xa.xc5.cell) at=9n
meas tran held5 find v(xa.xc5.cell) at=20.0n
meas tran tracked6 find v(xa.xc6.cell) at=9n
meas tran held6 find v(xa.xc6.cell) at=20.0n
meas tran tracked7 find v(xa.xc7.cell) at=9n
meas tran held7 find v(xa.xc7.cell) at=20.0n
meas tran reset0 find v(bus) at=23.2n
meas tran reset1 find v(bus) at=51.3n
meas tran reset2 find v(bus) at=79.4n
meas tran reset3 find v(bus) at=107.5n
meas tran reset4 find v(bus) at=135.6n
meas tran reset5 find v(bus) at=163.7n
meas tran reset6 find v(bus) at=191.8n
meas tran reset7 find v(bus) at=219.9n
meas tran reset8 find v(bus) at=248.0n
meas tran read0 find v(bus) at=47.8n
meas tran read1 find v(bus) at=75.9n
meas tran read2 find v(bus) at=104.0n
meas tran read3 find v(bus) at=132.1n
meas tran read4 find v(bus) at=160.2n
meas tran read5 find v(bus) at=188.3n
meas tran read6 find v(bus) at=216.4n
meas tran read7 find v(bus) at=244.5n

let gain = (read7-read3)/(held7-held3)
let cell_pf = ac1.cell_pf
let cb_pf = cell_pf*(1/gain-1)
let residue_pos_mv = (reset1-reset3)*1e3
let residue_neg_mv = (reset2-reset3)*1e3
let residue_pos_out_uv = residue_pos_mv*(1-gain)*1e3
let residue_neg_out_uv = residue_neg_mv*(1-gain)*1e3
let reset_offset_mv = (reset3-vmid)*1e3
let read_dev4_pct = (read4-read3-gain*(held4-held3))/gain/2.6*100
let read_dev5_pct = (read5-read3-gain*(held5-held3))/gain/2.6*100
let read_dev6_pct = (read6-read3-gain*(held6-held3))/gain/2.6*100
let write3_mv = (held3-tracked3)*1e3
let write4_mv = (held4-tracked4)*1e3
let write5_mv = (held5-tracked5)*1e3
let write6_mv = (held6-tracked6)*1e3
let write7_mv = (held7-tracked7)*1e3
let write_bow_mv = write5_mv-(write3_mv+write7_mv)/2
print cell_pf gain cb_pf
print residue_pos_mv residue_neg_mv residue_pos_out_uv residue_neg_out_uv reset_offset_mv
print read_dev4_pct read_dev5_pct read_dev6_pct
print write3_mv write4_mv write5_mv write6_mv write7_mv write_bow_mv
.endc
.end
