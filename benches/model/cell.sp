Arkod model parameters: storage cell write and read injection, charge sharing with a 0.5 pF bus
.include signoff_setup.inc

.param level=0
.param bus_level=0
.param track_start=1
.param cbus_bench=0.5p
.csparam logic_half={vdd_logic/2}
.csparam cbus_bench_f={cbus_bench}
.csparam settle=15e-9

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vlogic logic_source 0 {vdd_logic}
rlogic logic_source vdd_logic 0.5
vboard board_mid 0 {vdd/2}

* CONTROL
vtrack_drive track_drive 0 pwl(0 {track_start*vdd_logic} 5n {track_start*vdd_logic} 5.2n 0)
rtrack_drive track_drive track_gate 50
xtrack_inv1 track_mid track_gate vdd_logic 0 sg13g2_inv_1
xtrack_inv2 track_l track_mid vdd_logic 0 sg13g2_inv_1
vsel_drive sel_drive 0 pwl(0 0 25n 0 25.2n {vdd_logic})
rsel_drive sel_drive sel_gate 50
xsel_inv1 sel_mid sel_gate vdd_logic 0 sg13g2_inv_1
xsel_inv2 sel_l sel_mid vdd_logic 0 sg13g2_inv_1

* SHIFTERS
xtrack_shift track_l track track_b vdd vdd_logic 0 level_shifter_strong
xsel_shift sel_l sel sel_b vdd vdd_logic 0 level_shifter
cwire_track track 0 100f          $ array wire estimate
cwire_track_b track_b 0 100f      $ array wire estimate
cwire_sel sel 0 3f                $ array wire estimate
cwire_sel_b sel_b 0 3f            $ array wire estimate

* CELL
* The 100 MOhm probe gives the held cell node a DC level for the small-signal runs. Against
* 4 pF it moves a held sample by under 0.1 uV in a run.
vsample source board_mid dc {level}
rsource source in 500
xcell in bus sel sel_b track track_b vdd 0 storage_cell
rcell_probe source xcell.cell 100meg
icell_probe 0 xcell.cell dc 0 ac 0

* BUS
* The bus side of the read's charge balance is this capacitor with the cell's own read-switch
* junctions, and the deck gives it as cbus_node_f. The preset holds the bus within about 1 mV of
* its level against the switches' leakage at 125 C, and moves the shared node by under 1 uV in the
* 15 ns of a read.
cbus bus 0 {cbus_bench}
vbus_preset bus_source board_mid dc {bus_level}
rbus_preset bus_source bus 10meg
ibus_probe 0 bus dc 0 ac 0

.control
set num_threads=1
set numdgt=10
setplot new
set results = $curplot
compose levels values (-1.3) (-0.9) (-0.45) 0 0.45 0.9 1.3
let input_v = levels*0
let cell_v = levels*0
let bus_v = levels*0
let shared_v = levels*0
let cs_levels = levels*0

* HOLD-STATE CAPACITANCES
* Track stays low from the start, so the cell holds the level of its probe.
alterparam track_start=0
let k = 0
while k < length(levels)
  let value = {$results}.levels[k]
  alterparam level=$&value
  alterparam bus_level=$&value
  reset
  alter icell_probe acmag=1
  ac lin 1 1meg 1meg
  let capacitance = imag(1/v(xcell.cell))/(2*pi*1e6)
  set here = $curplot
  setplot $results
  let cs_levels[k] = {$here}.capacitance
  if value = 0
    alter icell_probe acmag=0
    alter ibus_probe acmag=1
    ac lin 1 1meg 1meg
    let capacitance = imag(1/v(bus))/(2*pi*1e6)
    set here = $curplot
    setplot $results
    let cbus_node_f = {$here}.capacitance
  end
  let k = k + 1
end
alterparam track_start=1

* LEVELS
* Each run starts from a DC operating point, not a power-up: the deck is small enough that the
* point costs no more at -40 C than at tt. meas keeps seven digits, so the nodes are taken against
* board_mid before they are measured.
let k = 0
while k < length(levels)
  let value = {$results}.levels[k]
  alterparam level=$&value
  alterparam bus_level=$&value
  reset
  save v(in) v(xcell.cell) v(bus) v(board_mid) v(track_l) v(sel_l)
  tran 0.05n 41n 0 0.5n
  let input_rel = v(in) - v(board_mid)
  let cell_rel = v(xcell.cell) - v(board_mid)
  let bus_rel = v(bus) - v(board_mid)
  meas tran track_fell when v(track_l)=$&logic_half fall=1
  meas tran select_rose when v(sel_l)=$&logic_half rise=1
  let shared_at = select_rose + settle
  meas tran input_held find input_rel at=$&track_fell
  meas tran cell_held find cell_rel at=$&select_rose
  meas tran bus_held find bus_rel at=$&select_rose
  meas tran bus_shared find bus_rel at=$&shared_at
  set here = $curplot
  setplot $results
  let input_v[k] = {$here}.input_held
  let cell_v[k] = {$here}.cell_held
  let bus_v[k] = {$here}.bus_held
  let shared_v[k] = {$here}.bus_shared
  let k = k + 1
end

* SHARING TIME
* The bus starts at mid-scale and the cell at full scale, so the bus moves by about 1.2 V.
foreach sign 1 -1
  let value = 1.3*$sign
  alterparam level=$&value
  alterparam bus_level=0
  reset
  save v(bus) v(board_mid) v(sel_l)
  tran 0.05n 41n 0 0.5n
  let bus_rel = v(bus) - v(board_mid)
  meas tran select_rose when v(sel_l)=$&logic_half rise=1
  let shared_at = select_rose + settle
  meas tran bus_start find bus_rel at=$&select_rose
  meas tran bus_end find bus_rel at=$&shared_at
  let move = bus_end - bus_start
  let low = bus_start + 0.1*move
  let half = bus_start + 0.5*move
  let high = bus_start + 0.9*move
  meas tran at_low when bus_rel=$&low cross=1
  meas tran at_half when bus_rel=$&half cross=1
  meas tran at_high when bus_rel=$&high cross=1
  let delay_ns = (at_half - select_rose)*1e9
  let edge_ns = (at_high - at_low)*1e9
  set here = $curplot
  setplot $results
  if $sign gt 0
    let select_delay_ns = {$here}.delay_ns
    let share_rise_ns = {$here}.edge_ns
  else
    let select_delay_down_ns = {$here}.delay_ns
    let share_fall_ns = {$here}.edge_ns
  end
end

* OUTPUT
setplot $results
setscale input_v
set wr_vecnames
set wr_singlescale
wrdata cell.txt cell_v bus_v shared_v
let cs_f = cs_levels[3]
print cs_f > cell_scalars.txt
print cbus_bench_f >> cell_scalars.txt
print cbus_node_f >> cell_scalars.txt
print select_delay_ns >> cell_scalars.txt
print share_rise_ns >> cell_scalars.txt
print select_delay_down_ns >> cell_scalars.txt
print share_fall_ns >> cell_scalars.txt
let k = 0
foreach name minus_1300mv minus_900mv minus_450mv mid plus_450mv plus_900mv plus_1300mv
  let cs_{$name}_f = cs_levels[k]
  print cs_{$name}_f >> cell_scalars.txt
  let k = k + 1
end
rusage all
.endc
.end
