storage cell held-sample leakage
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter.sp
.include ../../analog/storage_cell.sp

* SUPPLIES
vdd vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vss vss 0 0

* LOGIC DRIVE
* track opens at 20 ns and the select stays open
vtrack ptrack 0 pwl(0 0 20n 0 20.2n {vdd_logic})
vsel psel 0 {vdd_logic}

* ONE HELD CELL
* The input and the bus sit at the opposite end of the range from the held sample.
.subckt held_cell ptrack psel vdd vdd_logic vss level=1.65 far=1.65
vlevel source 0 pwl(0 {level} 25n {level} 30n {far})
rsource source in 500
vbus bus 0 {far}
xtinv track_l ptrack vdd_logic vss sg13g2_inv_1
xsinv sel_l psel vdd_logic vss sg13g2_inv_1
xtls track_l track track_b vdd vdd_logic vss level_shifter
xsls sel_l sel sel_b vdd vdd_logic vss level_shifter
xc in bus sel sel_b track track_b vdd vss storage_cell
.ends

xlow ptrack psel vdd vdd_logic vss held_cell level=0.2 far={vdd-0.2}
xhigh ptrack psel vdd vdd_logic vss held_cell level={vdd-0.2} far=0.2

.control
set num_threads=1
option method=gear reltol=1e-4
save xlow.xc.cell xhigh.xc.cell
tran 1n 1.04u
meas tran low_start find v(xlow.xc.cell) at=40n
meas tran low_end find v(xlow.xc.cell) at=1.04u
meas tran high_start find v(xhigh.xc.cell) at=40n
meas tran high_end find v(xhigh.xc.cell) at=1.04u
let drift_low_mv = (low_end-low_start)*1e3
let drift_high_mv = (high_end-high_start)*1e3
print drift_low_mv drift_high_mv
.endc
.end
