Arkod model parameters: storage array bus capacitance without the core, and the bus reset's residue
.include signoff_setup.inc
.include ../../analog/storage_array.sp

.param slot_base=12n
.param select_up=17n
.param slot_up=23n
.param select_down=28n
.param slot_down=34n
.param ramp_at=40n
.param ramp_current=40u
.param ramp_time=10.4n
.csparam supply_half={vdd/2}
.csparam slot_base={slot_base}
.csparam select_up={select_up}
.csparam slot_up={slot_up}
.csparam slot_down={slot_down}
.csparam ramp_turn={ramp_at+ramp_time}
.csparam ramp_current={ramp_current}
.csparam run_end={ramp_at+3*ramp_time+0.5n}

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vlogic logic_source 0 {vdd_logic}
rlogic logic_source vdd_logic 0.5

* BOARD MID-SUPPLY AND VMID PAD
vboard board_mid 0 {vdd/2}
vmid_source vmid_drive 0 {vdd/2}
rmid vmid_drive vmid_board 500
cmid vmid_board 0 100n
lbond vmid_board vmid 2n

* SAMPLES
vsample0 source0 board_mid dc 1.3
rsource0 source0 in0 500
vsample1 source1 board_mid dc -1.3
rsource1 source1 in1 500
rsource2 board_mid in2 500
rsource3 board_mid in3 500
rsource4 board_mid in4 500
rsource5 board_mid in5 500
rsource6 board_mid in6 500
rsource7 board_mid in7 500
rsource8 board_mid in8 500
rsource9 board_mid in9 500
rsource10 board_mid in10 500
rsource11 board_mid in11 500
rsource12 board_mid in12 500
rsource13 board_mid in13 500
rsource14 board_mid in14 500
rsource15 board_mid in15 500
rsource16 board_mid in16 500
rsource17 board_mid in17 500
rsource18 board_mid in18 500
rsource19 board_mid in19 500
rsource20 board_mid in20 500
rsource21 board_mid in21 500
rsource22 board_mid in22 500
rsource23 board_mid in23 500
rsource24 board_mid in24 500
rsource25 board_mid in25 500
rsource26 board_mid in26 500
rsource27 board_mid in27 500
rsource28 board_mid in28 500
rsource29 board_mid in29 500
rsource30 board_mid in30 500
rsource31 board_mid in31 500

* CONTROL
* Track stays low: the cells hold their levels from the power-up conditions below. Each select rises
* 5 ns after its slot begins, not 2.8 ns, so that the bus is sampled with no select edge in flight.
* Slots are 11 ns apart rather than the port's 28.1 ns: at the slow corner the bus is within 10 uV
* of its cell 5 ns after a select, and vref has recovered 2 ns after a reset.
vtrack_drive track_drive 0 0
vreset_drive reset_drive 0 pwl(0 {vdd_logic} {slot_base+2n} {vdd_logic} {slot_base+2.2n} 0
+ {slot_up} 0 {slot_up+0.2n} {vdd_logic} {slot_up+2n} {vdd_logic} {slot_up+2.2n} 0
+ {slot_down} 0 {slot_down+0.2n} {vdd_logic} {slot_down+2n} {vdd_logic} {slot_down+2.2n} 0)
vsel0_drive sel0_drive 0 pwl(0 0 {select_up} 0 {select_up+0.2n} {vdd_logic}
+ {slot_up+0.3n} {vdd_logic} {slot_up+0.5n} 0)
vsel1_drive sel1_drive 0 pwl(0 0 {select_down} 0 {select_down+0.2n} {vdd_logic}
+ {slot_down+0.3n} {vdd_logic} {slot_down+0.5n} 0)
vsel_idle_drive sel_idle_drive 0 0             $ one pair holds the 30 idle selects low
rtrack_drive track_drive track_gate 50
rreset_drive reset_drive reset_gate 50
rsel0_drive sel0_drive sel0_gate 50
rsel1_drive sel1_drive sel1_gate 50
rsel_idle_drive sel_idle_drive sel_idle_gate 50
xtrack_inv1 track_mid track_gate vdd_logic 0 sg13g2_inv_1
xtrack_inv2 track_l track_mid vdd_logic 0 sg13g2_inv_1
xreset_inv1 reset_mid reset_gate vdd_logic 0 sg13g2_inv_1
xreset_inv2 reset_l reset_mid vdd_logic 0 sg13g2_inv_1
xsel0_inv1 sel0_mid sel0_gate vdd_logic 0 sg13g2_inv_1
xsel0_inv2 sel_l0 sel0_mid vdd_logic 0 sg13g2_inv_1
xsel1_inv1 sel1_mid sel1_gate vdd_logic 0 sg13g2_inv_1
xsel1_inv2 sel_l1 sel1_mid vdd_logic 0 sg13g2_inv_1
xsel_idle_inv1 sel_idle_mid sel_idle_gate vdd_logic 0 sg13g2_inv_1
xsel_idle_inv2 sel_idle_l sel_idle_mid vdd_logic 0 sg13g2_inv_1

* ARRAY
xa in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ bus vmid vref sel_l0 sel_l1 sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l
+ sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l
+ sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l
+ sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l sel_idle_l
+ reset_l track_l vdd vdd_logic 0 storage_array

* BUS RAMP
* After the last reset a constant current drives the bus down to about -1.5 V and back up to about
* +1.45 V, and its capacitance is the charge over the voltage on the way up. The ramp replaces an
* AC probe, whose DC operating point at -40 C costs more than this whole run
* (doc/notes/cold-corner-cpu.md).
ibus_ramp 0 bus pwl(0 0 {ramp_at} 0 {ramp_at+0.1n} {-ramp_current} {ramp_at+ramp_time} {-ramp_current}
+ {ramp_at+ramp_time+0.1n} {ramp_current} {ramp_at+3*ramp_time} {ramp_current}
+ {ramp_at+3*ramp_time+0.1n} 0)

* POWER-UP
* A cap_cmim keeps its charge on an inner node behind 55 mOhm, so each one takes its start there
* as well; a start on the outer node alone is lost at the first step.
.ic v(vmid_board)={vdd/2} v(vmid)={vdd/2} v(vref)={vdd/2} v(xa.xcres.1)={vdd/2}
.ic v(bus)={vdd/2}
.ic v(xa.xc0.cell)={vdd/2+1.3} v(xa.xc0.xcs.1)={vdd/2+1.3}
.ic v(xa.xc1.cell)={vdd/2-1.3} v(xa.xc1.xcs.1)={vdd/2-1.3}
.ic v(xa.xc2.cell)={vdd/2} v(xa.xc2.xcs.1)={vdd/2} v(xa.xc3.cell)={vdd/2} v(xa.xc3.xcs.1)={vdd/2}
.ic v(xa.xc4.cell)={vdd/2} v(xa.xc4.xcs.1)={vdd/2} v(xa.xc5.cell)={vdd/2} v(xa.xc5.xcs.1)={vdd/2}
.ic v(xa.xc6.cell)={vdd/2} v(xa.xc6.xcs.1)={vdd/2} v(xa.xc7.cell)={vdd/2} v(xa.xc7.xcs.1)={vdd/2}
.ic v(xa.xc8.cell)={vdd/2} v(xa.xc8.xcs.1)={vdd/2} v(xa.xc9.cell)={vdd/2} v(xa.xc9.xcs.1)={vdd/2}
.ic v(xa.xc10.cell)={vdd/2} v(xa.xc10.xcs.1)={vdd/2} v(xa.xc11.cell)={vdd/2} v(xa.xc11.xcs.1)={vdd/2}
.ic v(xa.xc12.cell)={vdd/2} v(xa.xc12.xcs.1)={vdd/2} v(xa.xc13.cell)={vdd/2} v(xa.xc13.xcs.1)={vdd/2}
.ic v(xa.xc14.cell)={vdd/2} v(xa.xc14.xcs.1)={vdd/2} v(xa.xc15.cell)={vdd/2} v(xa.xc15.xcs.1)={vdd/2}
.ic v(xa.xc16.cell)={vdd/2} v(xa.xc16.xcs.1)={vdd/2} v(xa.xc17.cell)={vdd/2} v(xa.xc17.xcs.1)={vdd/2}
.ic v(xa.xc18.cell)={vdd/2} v(xa.xc18.xcs.1)={vdd/2} v(xa.xc19.cell)={vdd/2} v(xa.xc19.xcs.1)={vdd/2}
.ic v(xa.xc20.cell)={vdd/2} v(xa.xc20.xcs.1)={vdd/2} v(xa.xc21.cell)={vdd/2} v(xa.xc21.xcs.1)={vdd/2}
.ic v(xa.xc22.cell)={vdd/2} v(xa.xc22.xcs.1)={vdd/2} v(xa.xc23.cell)={vdd/2} v(xa.xc23.xcs.1)={vdd/2}
.ic v(xa.xc24.cell)={vdd/2} v(xa.xc24.xcs.1)={vdd/2} v(xa.xc25.cell)={vdd/2} v(xa.xc25.xcs.1)={vdd/2}
.ic v(xa.xc26.cell)={vdd/2} v(xa.xc26.xcs.1)={vdd/2} v(xa.xc27.cell)={vdd/2} v(xa.xc27.xcs.1)={vdd/2}
.ic v(xa.xc28.cell)={vdd/2} v(xa.xc28.xcs.1)={vdd/2} v(xa.xc29.cell)={vdd/2} v(xa.xc29.xcs.1)={vdd/2}
.ic v(xa.xc30.cell)={vdd/2} v(xa.xc30.xcs.1)={vdd/2} v(xa.xc31.cell)={vdd/2} v(xa.xc31.xcs.1)={vdd/2}

.control
set num_threads=1
set numdgt=10
save v(bus) v(vref) v(board_mid) v(xa.sel0) v(xa.sel_b0) v(xa.reset)
tran 0.05n $&run_end 0 0.5n uic
let bus_rel = v(bus) - v(board_mid)
let vref_rel = v(vref) - v(board_mid)

* SAMPLE INSTANT
* A select closes when the first of its two gates passes mid-supply.
meas tran select_on when v(xa.sel0)=$&supply_half rise=1
meas tran select_b_on when v(xa.sel_b0)=$&supply_half fall=1
let select_first = select_on - (select_on - select_b_on)*(select_b_on lt select_on)
let select_delay = select_first - select_up
let sample_delay = 2.8e-9 + select_delay

* RESET
* Each residue is taken against the bus after the first reset, which finds the bus at vref, so the
* reset switch's own step is left out of it; the step is written as reset_step_v.
meas tran reset_on when v(xa.reset)=$&supply_half rise=2
meas tran reset_off when v(xa.reset)=$&supply_half fall=2
let base_at = slot_base + sample_delay
let up_at = slot_up + sample_delay
let down_at = slot_down + sample_delay
meas tran base_bus find bus_rel at=$&base_at
meas tran base_vref find vref_rel at=$&base_at
meas tran up_before find bus_rel at=$&slot_up
meas tran up_vref find vref_rel at=$&slot_up
meas tran up_bus find bus_rel at=$&up_at
meas tran down_before find bus_rel at=$&slot_down
meas tran down_vref find vref_rel at=$&slot_down
meas tran down_bus find bus_rel at=$&down_at
let departure_up_v = up_before - up_vref
let departure_down_v = down_before - down_vref
let reset_residue_up = (up_bus - base_bus)/departure_up_v
let reset_residue_down = (down_bus - base_bus)/departure_down_v
let reset_width_ns = (reset_off - reset_on)*1e9
let reset_step_v = base_bus - base_vref
let select_gate_delay_ns = select_delay*1e9
let sample_at_ns = sample_delay*1e9

* BUS CAPACITANCE
compose level_v values (-1.2) (-0.6) 0 0.6 1.2
let cb_f = level_v*0
let step = 0.05
let k = 0
while k < length(level_v)
  let below = level_v[k] - step
  let above = level_v[k] + step
  meas tran cross_below when bus_rel=$&below rise=1 from=$&ramp_turn
  meas tran cross_above when bus_rel=$&above rise=1 from=$&ramp_turn
  let cb_f[k] = ramp_current*(cross_above - cross_below)/(2*step)
  let k = k + 1
end

* OUTPUT
setscale level_v
set wr_vecnames
set wr_singlescale
wrdata bus.txt cb_f
print reset_residue_up > bus_scalars.txt
print reset_residue_down >> bus_scalars.txt
print reset_width_ns >> bus_scalars.txt
print reset_step_v >> bus_scalars.txt
print departure_up_v >> bus_scalars.txt
print departure_down_v >> bus_scalars.txt
print select_gate_delay_ns >> bus_scalars.txt
print sample_at_ns >> bus_scalars.txt
rusage all
.endc
.end
