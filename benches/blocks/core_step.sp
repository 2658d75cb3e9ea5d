driver core full-scale steps after a core hold
.include ../../build/blocks/corner.inc
.include ../../analog/input_stage.sp
.include ../../analog/summing_stage.sp
.include ../../analog/output_stage.sp
.include ../../analog/driver_core.sp

.param ibias=10u
.param window=60n
.param swing=1.16
.param hold_time=2.5n
.param t_up=10n
.param t_down={t_up+hold_time+window}
.param t_end={t_down+hold_time+window}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vboard board 0 {vdd/2}
vmid_source mid_pad 0 {vdd/2}
rmid mid_pad vmid 100
cmid vmid 0 40p
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
i4 ib4 0 {ibias}

* CORE HOLD
* The hold pulse and the bus reset start together, then the new sample lands in 0.5 ns as hold releases.
vhold hold_source 0 pwl(0 0 {t_up} 0 {t_up+0.2n} {vdd} {t_up+hold_time} {vdd} {t_up+hold_time+0.2n} 0
+ {t_down} 0 {t_down+0.2n} {vdd} {t_down+hold_time} {vdd} {t_down+hold_time+0.2n} 0)
vhold_b hold_b_source 0 pwl(0 {vdd} {t_up} {vdd} {t_up+0.2n} 0 {t_up+hold_time} 0 {t_up+hold_time+0.2n} {vdd}
+ {t_down} {vdd} {t_down+0.2n} 0 {t_down+hold_time} 0 {t_down+hold_time+0.2n} {vdd})
rhold hold_source hold 200
rhold_b hold_b_source hold_b 200

* BUS
vsample sample 0 pwl(0 {vdd/2-swing} {t_up} {vdd/2-swing} {t_up+0.5n} {vdd/2} {t_up+hold_time} {vdd/2}
+ {t_up+hold_time+0.5n} {vdd/2+swing} {t_down} {vdd/2+swing} {t_down+0.5n} {vdd/2} {t_down+hold_time} {vdd/2}
+ {t_down+hold_time+0.5n} {vdd/2-swing})
rread sample inp 50
cbus inp 0 4.5p

xcore inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

* LOAD
cload out board 5p
rload out board 2k
cpad out 0 0.3p

.control
set num_threads=1
option method=gear reltol=1e-4
set currents = ( 10u 5u )
set windows = ( 60n 100n )
set modes = ( fast slow )
* settling limits after the step, ns
let limits = vector(2)
let limits[0] = 17.5
let limits[1] = 35
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  alterparam ibias=$currents[$m]
  alterparam window=$windows[$m]
  reset
  save out inp xcore.inn vdd
  let window = 60e-9 + 40e-9*(mode_index - 1)
  let t_up = 10e-9
  let hold_time = 2.5e-9
  let t_down = t_up + hold_time + window
  let t_end = t_down + hold_time + window
  tran 20p $&t_end 0 50p

  meas tran supply_voltage find v(vdd) at=1n
  let vmid = supply_voltage/2
  let low = vmid - 1.16
  let high = vmid + 1.16
  let step_up = t_up + hold_time
  let step_down = t_down + hold_time

  * HOLD
  meas tran out_hold_start_up find v(out) at=$&t_up
  meas tran out_hold_end_up find v(out) at=$&step_up
  meas tran out_hold_start_down find v(out) at=$&t_down
  meas tran out_hold_end_down find v(out) at=$&step_down
  let hold_move_up_mv = 1e3*(out_hold_end_up - out_hold_start_up)
  let hold_move_down_mv = 1e3*(out_hold_end_down - out_hold_start_down)

  * SLEW, 20 to 80 percent of the step
  let level20_up = low + 0.2*2.32
  let level80_up = low + 0.8*2.32
  let level20_down = high - 0.2*2.32
  let level80_down = high - 0.8*2.32
  let t20_up = -1
  let t80_up = -1
  let t20_down = -1
  let t80_down = -1
  meas tran t20_up when v(out)=$&level20_up rise=1 from=$&step_up
  meas tran t80_up when v(out)=$&level80_up rise=1 from=$&step_up
  meas tran t20_down when v(out)=$&level20_down fall=1 from=$&step_down
  meas tran t80_down when v(out)=$&level80_down fall=1 from=$&step_down
  let slew_up = 1e-6*0.6*2.32/(t80_up - t20_up)
  let slew_down = 1e-6*0.6*2.32/(t80_down - t20_down)

  * SETTLING against the value at the end of each window
  meas tran final_up find v(out) at=$&t_down
  meas tran final_down find v(out) at=$&t_end
  let error_up = abs(v(out) - final_up)
  let error_down = abs(v(out) - final_down)
  let ts05_up = -1
  let ts01_up = -1
  let ts05_down = -1
  let ts01_down = -1
  meas tran ts05_up when error_up=11.6m fall=last from=$&step_up to=$&t_down
  meas tran ts01_up when error_up=2.32m fall=last from=$&step_up to=$&t_down
  meas tran ts05_down when error_down=11.6m fall=last from=$&step_down to=$&t_end
  meas tran ts01_down when error_down=2.32m fall=last from=$&step_down to=$&t_end
  let settle05_up_ns = 1e9*(ts05_up - step_up)
  let settle01_up_ns = 1e9*(ts01_up - step_up)
  let settle05_down_ns = 1e9*(ts05_down - step_down)
  let settle01_down_ns = 1e9*(ts01_down - step_down)
  let limit = limits[mode_index - 1]
  let at_limit_up = step_up + 1e-9*limit
  let at_limit_down = step_down + 1e-9*limit
  meas tran out_at_limit_up find v(out) at=$&at_limit_up
  meas tran out_at_limit_down find v(out) at=$&at_limit_down
  let error_at_limit_up_mv = 1e3*(out_at_limit_up - final_up)
  let error_at_limit_down_mv = 1e3*(out_at_limit_down - final_down)
  let follower_offset_up_mv = 1e3*(final_up - high)
  let follower_offset_down_mv = 1e3*(final_down - low)

  echo "hold_move_up_$modes[$m]_mv = $&hold_move_up_mv"
  echo "hold_move_down_$modes[$m]_mv = $&hold_move_down_mv"
  echo "slew_up_$modes[$m]_v_per_us = $&slew_up"
  echo "slew_down_$modes[$m]_v_per_us = $&slew_down"
  echo "settle05_up_$modes[$m]_ns = $&settle05_up_ns"
  echo "settle05_down_$modes[$m]_ns = $&settle05_down_ns"
  echo "settle01_up_$modes[$m]_ns = $&settle01_up_ns"
  echo "settle01_down_$modes[$m]_ns = $&settle01_down_ns"
  echo "error_at_limit_up_$modes[$m]_mv = $&error_at_limit_up_mv"
  echo "error_at_limit_down_$modes[$m]_mv = $&error_at_limit_down_mv"
  echo "follower_offset_high_$modes[$m]_mv = $&follower_offset_up_mv"
  echo "follower_offset_low_$modes[$m]_mv = $&follower_offset_down_mv"
  wrdata step_$modes[$m].txt v(out) v(inp) v(xcore.inn)
  let mode_index = mode_index + 1
end
.endc
.end
