Arkod model: driver core full-scale changes after a core hold, and a slow ramp for the in+ charge
.include signoff_setup.inc
.include ../fixture/board.inc
.include ../fixture/bias.inc
* hold_width and edge_at: the slot timing of the corner, written by the model bench
.include model_timing.inc
.param slow_level=0
.param window=45n
.param swing=1.17                                  $ 1.3 V through the read path's gain of 0.9
.param ramp=150n                                   $ 17 V/us, slow enough for the in+ charge at equilibrium
.param t1=10n
.param t2={t1+window}
.param t3={t2+window}
.param t4={t3+window}
.param t_ramp={t4+window}

* CONTROL
* hold pulses as at the start of a read slot, through kit inverters and the hold shifter
vhigh high 0 {vdd_logic}
vslow_unit slow_drive 0 {slow_level*vdd_logic}
xinv_on on_low high vdd_logic 0 sg13g2_inv_1
xinv_enable enable_l on_low vdd_logic 0 sg13g2_inv_1
xinv_slow slow_mid slow_drive vdd_logic 0 sg13g2_inv_1
xinv_slow_out slow_l slow_mid vdd_logic 0 sg13g2_inv_1
vhold_unit hold_unit 0 pwl(0 0 {t1} 0 {t1+0.2n} 1 {t1+hold_width} 1 {t1+hold_width+0.2n} 0
+ {t2} 0 {t2+0.2n} 1 {t2+hold_width} 1 {t2+hold_width+0.2n} 0
+ {t3} 0 {t3+0.2n} 1 {t3+hold_width} 1 {t3+hold_width+0.2n} 0
+ {t4} 0 {t4+0.2n} 1 {t4+hold_width} 1 {t4+hold_width+0.2n} 0)
ehold_drive hold_drive 0 hold_unit 0 {vdd_logic}
rhold_drive hold_drive hold_gate 50
xinv_hold1 hold_mid hold_gate vdd_logic 0 sg13g2_inv_1
xinv_hold2 hold_l hold_mid vdd_logic 0 sg13g2_inv_1
xshift_hold hold_l hold hold_b vdd vdd_logic 0 level_shifter

* SAMPLE ON THE BUS
* The slot bench's levels -FS, +FS, +FS, -FS, -FS. The bus returns to vmid with the hold, as the bus
* reset takes it there, and each sample is half-way at edge_at after the hold's rise, where the
* select shares the cell's charge in the port.
vsample sample board_mid pwl(0 {-swing}
+ {t1} {-swing} {t1+0.4n} 0 {t1+edge_at-0.2n} 0 {t1+edge_at+0.2n} {swing}
+ {t2} {swing} {t2+0.4n} 0 {t2+edge_at-0.2n} 0 {t2+edge_at+0.2n} {swing}
+ {t3} {swing} {t3+0.4n} 0 {t3+edge_at-0.2n} 0 {t3+edge_at+0.2n} {-swing}
+ {t4} {-swing} {t4+0.4n} 0 {t4+edge_at-0.2n} 0 {t4+edge_at+0.2n} {-swing}
+ {t_ramp} {-swing} {t_ramp+5n} -1.3 {t_ramp+5n+ramp} 1.3)
rread sample bus 50
cbus bus 0 4.5p
vprobe bus inp 0                                   $ in+ current

* CORE
xcore inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set modes = ( fast slow )
set windows = ( 45e-9 80e-9 )
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  let slow = mode_index - 1
  alterparam slow_level = $&slow
  alterparam window = $windows[$m]
  reset
  save v(out) v(bus) i(vprobe)
  let window = $windows[$m]
  let ramp_start = 10e-9 + 4 * window + 5e-9
  let ramp_end = ramp_start + 150e-9
  let stop = ramp_end + 10e-9
  * the in+ charge is taken in fast mode only
  if mode_index = 2
    let stop = ramp_start
  end
  tran 20p $&stop 0 0.5n
  let output = v(out)
  let input = v(bus)
  let inp_current = i(vprobe)
  wrdata step_$modes[$m].txt output input inp_current
  echo "hold_s = 1e-08" > step_$modes[$m]_times.txt
  echo "window_s = $&window" >> step_$modes[$m]_times.txt
  echo "ramp_start_s = $&ramp_start" >> step_$modes[$m]_times.txt
  echo "ramp_end_s = $&ramp_end" >> step_$modes[$m]_times.txt
  let mode_index = mode_index + 1
end
rusage all
.endc
.end
