Arkod model: driver core full-scale changes on a bus that floats between its reset and the next cell's read, and a slow ramp for the in+ charge
.include signoff_setup.inc
.include ../fixture/board.inc
.include ../fixture/bias.inc
* the slot edges of the corner after the hold's rise and the idle part of the bus, written by the model bench
.include model_timing.inc
.param slow_level=0
.param slot=28.1n
.param full=1.3
.param t0=400n                                     $ slot 0, after the power-up and the write
.csparam first_slot={t0}
.param t1={t0+slot}
.param t2={t1+slot}
.param t3={t2+slot}
.param t4={t3+slot}
.param t_ramp={t4+slot}
.param ramp_low=-1.35
.param ramp_high=1.45
.param ramp=170n                                   $ 16.5 V/us, slow enough for the in+ charge at equilibrium

* CONTROL
vhigh high 0 {vdd_logic}
vslow_unit slow_drive 0 {slow_level*vdd_logic}
xinv_on on_low high vdd_logic 0 sg13g2_inv_1
xinv_enable enable_l on_low vdd_logic 0 sg13g2_inv_1
xinv_slow slow_mid slow_drive vdd_logic 0 sg13g2_inv_1
xinv_slow_out slow_l slow_mid vdd_logic 0 sg13g2_inv_1

* SLOT EDGES
* The port idles with the bus reset closed, then reads cells 0 to 4 in slots 0 to 4, with hold, bus
* reset and selects at the sequencer's edges of the corner after the hold's rise. Track writes the
* cells until 30 ns before slot 0, as in the port, and again after slot 4.
vhold_unit hold_unit 0 pwl(0 0 {t0} 0 {t0+0.2n} 1 {t0+hold_width} 1 {t0+hold_width+0.2n} 0
+ {t1} 0 {t1+0.2n} 1 {t1+hold_width} 1 {t1+hold_width+0.2n} 0
+ {t2} 0 {t2+0.2n} 1 {t2+hold_width} 1 {t2+hold_width+0.2n} 0
+ {t3} 0 {t3+0.2n} 1 {t3+hold_width} 1 {t3+hold_width+0.2n} 0
+ {t4} 0 {t4+0.2n} 1 {t4+hold_width} 1 {t4+hold_width+0.2n} 0)
vreset_unit reset_unit 0 pwl(0 1 {t0+reset_end} 1 {t0+reset_end+0.2n} 0
+ {t1+reset_at} 0 {t1+reset_at+0.2n} 1 {t1+reset_end} 1 {t1+reset_end+0.2n} 0
+ {t2+reset_at} 0 {t2+reset_at+0.2n} 1 {t2+reset_end} 1 {t2+reset_end+0.2n} 0
+ {t3+reset_at} 0 {t3+reset_at+0.2n} 1 {t3+reset_end} 1 {t3+reset_end+0.2n} 0
+ {t4+reset_at} 0 {t4+reset_at+0.2n} 1 {t4+reset_end} 1 {t4+reset_end+0.2n} 0)
vsel0_unit sel0_unit 0 pwl(0 0 {t0+select_on} 0 {t0+select_on+0.2n} 1 {t1+select_off} 1 {t1+select_off+0.2n} 0)
vsel1_unit sel1_unit 0 pwl(0 0 {t1+select_on} 0 {t1+select_on+0.2n} 1 {t2+select_off} 1 {t2+select_off+0.2n} 0)
vsel2_unit sel2_unit 0 pwl(0 0 {t2+select_on} 0 {t2+select_on+0.2n} 1 {t3+select_off} 1 {t3+select_off+0.2n} 0)
vsel3_unit sel3_unit 0 pwl(0 0 {t3+select_on} 0 {t3+select_on+0.2n} 1 {t4+select_off} 1 {t4+select_off+0.2n} 0)
vsel4_unit sel4_unit 0 pwl(0 0 {t4+select_on} 0 {t4+select_on+0.2n} 1)
vtrack_unit track_unit 0 pwl(0 1 {t0-30n} 1 {t0-29.8n} 0 {t_ramp} 0 {t_ramp+0.2n} 1)

.subckt slot_line unit line_l vdd_logic
edrive drive 0 unit 0 {vdd_logic}
rdrive drive gate 50
xinv1 mid gate vdd_logic 0 sg13g2_inv_1
xinv2 line_l mid vdd_logic 0 sg13g2_inv_1
.ends slot_line
xline_hold hold_unit hold_l vdd_logic slot_line
xline_reset reset_unit reset_l vdd_logic slot_line
xline_sel0 sel0_unit sel_l0 vdd_logic slot_line
xline_sel1 sel1_unit sel_l1 vdd_logic slot_line
xline_sel2 sel2_unit sel_l2 vdd_logic slot_line
xline_sel3 sel3_unit sel_l3 vdd_logic slot_line
xline_sel4 sel4_unit sel_l4 vdd_logic slot_line
xline_track track_unit track_l vdd_logic slot_line
xshift_hold hold_l hold hold_b vdd vdd_logic 0 level_shifter
xshift_reset reset_l reset reset_b vdd vdd_logic 0 level_shifter
xshift_sel0 sel_l0 sel0 sel_b0 vdd vdd_logic 0 level_shifter
xshift_sel1 sel_l1 sel1 sel_b1 vdd vdd_logic 0 level_shifter
xshift_sel2 sel_l2 sel2 sel_b2 vdd vdd_logic 0 level_shifter
xshift_sel3 sel_l3 sel3 sel_b3 vdd vdd_logic 0 level_shifter
xshift_sel4 sel_l4 sel4 sel_b4 vdd vdd_logic 0 level_shifter
xshift_track track_l track track_b vdd vdd_logic 0 level_shifter_strong
cwire_reset reset 0 5f                             $ the array's wire estimates, Cw_reset to Cw_track_b;
* tests/test_model_deck.py holds these copies and the ones below equal to analog/storage_array.sp
cwire_reset_b reset_b 0 5f
cwire_sel0 sel0 0 3f
cwire_sel_b0 sel_b0 0 3f
cwire_sel1 sel1 0 3f
cwire_sel_b1 sel_b1 0 3f
cwire_sel2 sel2 0 3f
cwire_sel_b2 sel_b2 0 3f
cwire_sel3 sel3 0 3f
cwire_sel_b3 sel_b3 0 3f
cwire_sel4 sel4 0 3f
cwire_sel_b4 sel_b4 0 3f
cwire_track track 0 100f
cwire_track_b track_b 0 100f

* BUS
* The array's reservoir and bus reset, five storage cells written with the slot bench's levels, and
* the bus's wire with the other 27 cells as one capacitor (bus_rest). After slot 4 the last cell is
* written again while it is read, which ramps the bus for the in+ capacitance.
xreservoir vref 0 cap_cmim w=163.3u l=163.3u              $ XCres of analog/storage_array.sp, 40 pF
xdamp vref vmid 0 rppd w=20u l=0.58u b=0                $ XRdamp, 11 Ohm against the bond wire
xreset_n bus reset vref 0 sg13_hv_nmos w=12u l=0.6u ng=4   $ XRSN, under 460 Ohm over the bus range
xreset_p bus reset_b vref vdd sg13_hv_pmos w=24u l=0.5u ng=4 $ XRSP, pairs with XRSN
cbus_rest bus 0 {bus_rest}
xcell0 in0 bus sel0 sel_b0 track track_b vdd 0 storage_cell
xcell1 in1 bus sel1 sel_b1 track track_b vdd 0 storage_cell
xcell2 in2 bus sel2 sel_b2 track track_b vdd 0 storage_cell
xcell3 in3 bus sel3 sel_b3 track track_b vdd 0 storage_cell
xcell4 in4 bus sel4 sel_b4 track track_b vdd 0 storage_cell
* the samples step from vmid 20 ns into the power-up, as in the port's benches
vlow low board_mid pwl(0 0 20n 0 20.2n {-full})
vhigh_level high_level board_mid pwl(0 0 20n 0 20.2n {full})
vramp ramp_source board_mid pwl(0 0 20n 0 20.2n {-full} {t_ramp+5n} {-full} {t_ramp+10n} {ramp_low} {t_ramp+10n+ramp} {ramp_high})
rin0 low in0 500                                   $ each cell's source resistance in the port's benches (benches/stimulus.py)
rin1 high_level in1 500
rin2 high_level in2 500
rin3 low in3 500
rin4 ramp_source in4 500
vprobe bus inp 0                                   $ in+ current

* CORE
xcore inp out vref hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

* POWER-UP
* The run starts from a power-up with uic, because after an operating point at -40 C the sparse
* solver keeps an ordering with about fifteen times the fill-in (doc/notes/port-model.md). The
* supplies start at their levels too: with the five cells' write switches on track, the first step
* otherwise stops with "timestep too small" at vdd. The reservoir's cap_cmim keeps its charge on the
* inner node behind 55 mOhm, so that node is started as well. The step is held to 1 ns without the
* slot benches' pacer, whose sine at this deck's reltol of 1e-4 took 195 s at tt against 128 s.
.ic v(vdd)={vdd} v(vdd_logic)={vdd_logic} v(vmid_board)={vdd/2} v(vmid)={vdd/2}
.ic v(vref)={vdd/2} v(xreservoir.1)={vdd/2} v(bus)={vdd/2} v(out)={vdd/2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set modes = ( fast slow )
set slots = ( 28.1e-9 56.2e-9 )
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  let slow = mode_index - 1
  alterparam slow_level = $&slow
  alterparam slot = $slots[$m]
  reset
  save v(out) v(bus) i(vprobe)
  let slot = $slots[$m]
  let first_hold = first_slot + slot
  let t_ramp = first_slot + 5 * slot
  let ramp_start = t_ramp + 25e-9
  let ramp_end = t_ramp + 180e-9
  let stop = ramp_end + 5e-9
  * the in+ capacitance is taken in fast mode only
  if mode_index = 2
    let stop = t_ramp
  end
  tran 20p $&stop 0 1n uic
  let output = v(out)
  let input = v(bus)
  let inp_current = i(vprobe)
  wrdata step_$modes[$m].txt output input inp_current
  echo "hold_s = $&first_hold" > step_$modes[$m]_times.txt
  echo "window_s = $&slot" >> step_$modes[$m]_times.txt
  echo "ramp_start_s = $&ramp_start" >> step_$modes[$m]_times.txt
  echo "ramp_end_s = $&ramp_end" >> step_$modes[$m]_times.txt
  rusage all
  let mode_index = mode_index + 1
end
.endc
.end
