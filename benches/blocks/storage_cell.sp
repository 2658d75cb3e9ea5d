storage cell charge injection
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter.sp
.include ../../analog/storage_cell.sp

* SUPPLIES
vdd vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vss vss 0 0

* LOGIC DRIVE
* track opens at 100 ns, select closes at 150 ns and opens at 200 ns
vtrack ptrack 0 pwl(0 0 100n 0 100.2n {vdd_logic})
vsel psel 0 pwl(0 {vdd_logic} 150n {vdd_logic} 150.2n 0 200n 0 200.2n {vdd_logic})

* ONE CELL AT ONE LEVEL
* The bus carries only its own junctions and a 1 GOhm bias to the input level, so a switch
* edge shows on the cell without sharing. The cell step is then the input-referred error.
.subckt level_cell ptrack psel vdd vdd_logic vss level=1.65
vlevel source 0 {level}
rsource source in 500
xtinv track_l ptrack vdd_logic vss sg13g2_inv_1
xsinv sel_l psel vdd_logic vss sg13g2_inv_1
xtls track_l track track_b vdd vdd_logic vss level_shifter
xsls sel_l sel sel_b vdd vdd_logic vss level_shifter
rbias bus in 1e9
xc in bus sel sel_b track track_b vdd vss storage_cell
.ends

xlow ptrack psel vdd vdd_logic vss level_cell level=0.2
xmid ptrack psel vdd vdd_logic vss level_cell level={vdd/2}
xhigh ptrack psel vdd vdd_logic vss level_cell level={vdd-0.2}

* CELL CAPACITANCE PROBE
iprobe 0 xmid.xc.cell dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4

ac lin 1 1meg 1meg
let cell_pf = imag(1/v(xmid.xc.cell))/(2*pi*1e6)*1e12
print cell_pf

save xlow.xc.cell xmid.xc.cell xhigh.xc.cell
tran 20p 240n
foreach node low mid high
  meas tran {$node}_tracked find v(x{$node}.xc.cell) at=99n
  meas tran {$node}_held find v(x{$node}.xc.cell) at=140n
  meas tran {$node}_read find v(x{$node}.xc.cell) at=190n
  meas tran {$node}_released find v(x{$node}.xc.cell) at=240n
end
let write_low_mv = (low_held-low_tracked)*1e3
let write_mid_mv = (mid_held-mid_tracked)*1e3
let write_high_mv = (high_held-high_tracked)*1e3
let read_close_low_mv = (low_read-low_held)*1e3
let read_close_mid_mv = (mid_read-mid_held)*1e3
let read_close_high_mv = (high_read-high_held)*1e3
let read_open_low_mv = (low_released-low_read)*1e3
let read_open_mid_mv = (mid_released-mid_read)*1e3
let read_open_high_mv = (high_released-high_read)*1e3
let write_bow_mv = write_mid_mv-(write_low_mv+write_high_mv)/2
let read_close_bow_mv = read_close_mid_mv-(read_close_low_mv+read_close_high_mv)/2
print write_low_mv write_mid_mv write_high_mv write_bow_mv
print read_close_low_mv read_close_mid_mv read_close_high_mv read_close_bow_mv
print read_open_low_mv read_open_mid_mv read_open_high_mv
.endc
.end
