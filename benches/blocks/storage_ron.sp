storage cell switch resistance
.include ../../build/blocks/corner.inc
.include ../../analog/storage_cell.sp

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* READ SWITCH CLOSED
* The cell nodes are forced from here and each switch carries 10 mV.
xread idle bus sel_on sel_off sel_off sel_on vdd vss storage_cell
vcell xread.cell 0 1.65
vdrop bus xread.cell 0.01
vidle idle 0 {vdd/2}

* WRITE SWITCH CLOSED
xwrite in floating sel_off sel_on sel_on sel_off vdd vss storage_cell
vlink xwrite.cell xread.cell 0
vwdrop in xwrite.cell 0.01
rfloat floating 0 1e9

vsel_on sel_on 0 {vdd}
vsel_off sel_off 0 0

.control
set num_threads=1
save vdd vdrop#branch vwdrop#branch xread.cell
dc vcell 0.2 3.4 0.02
let read_ohm = 0.01/abs(vdrop#branch)
let write_ohm = 0.01/abs(vwdrop#branch)
let low = 0.2
let mid = v(vdd)[0]/2
let high = v(vdd)[0]-0.2
meas dc read_low_ohm find read_ohm at=$&low
meas dc read_mid_ohm find read_ohm at=$&mid
meas dc read_high_ohm find read_ohm at=$&high
meas dc read_worst_ohm max read_ohm from=$&low to=$&high
meas dc write_mid_ohm find write_ohm at=$&mid
meas dc write_worst_ohm max write_ohm from=$&low to=$&high
.endc
.end
