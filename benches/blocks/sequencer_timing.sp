sequencer timing smoke bench, one fast frame
.include ../../build/blocks/corner.inc
.include ../../build/sequencer/sequencer.spice

.param slot=28.1n
.param fast_period={slot/4}
.param fast_cycles=44
.param switch_time={fast_cycles*fast_period}

* SUPPLY
Vlogic vdd 0 {vdd_logic}

* CLOCK
* The ready wait runs on a 4x clock for 44 cycles, then the 28.1 ns slot clock takes over.
Vclk_fast clk_mid 0 pulse(0 {vdd_logic} 0 0.2n 0.2n {fast_period/2-0.2n} {fast_period} {fast_cycles})
Vclk_slot clk_source clk_mid pulse(0 {vdd_logic} {switch_time} 0.2n 0.2n {slot/2-0.2n} {slot})
Rclk clk_source clk 50

* CONTROLS
Vreset reset_source 0 pwl(0 0 10n 0 10.2n {vdd_logic})
Venable enable_source 0 {vdd_logic}
Vmode mode_source 0 0
Vstart start_source 0 pwl(0 0 299n 0 299.2n {vdd_logic} 305n {vdd_logic} 305.2n 0)
Rreset reset_source reset_n 50
Renable enable_source enable 50
Rmode mode_source mode 50
Rstart start_source start 50

* SEQUENCER
Xsequencer vdd 0 clk reset_n start mode enable busy ready track bus_reset core_hold bias_slow bias_enable
+ select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8 select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16 select_17 select_18 select_19 select_20 select_21 select_22 select_23 select_24 select_25 select_26 select_27 select_28 select_29 select_30 select_31 sequencer

* LEVEL SHIFTER INPUTS
Cbusy busy 0 5f
Cready ready 0 5f
Ctrack track 0 5f
Cbus_reset bus_reset 0 5f
Ccore_hold core_hold 0 5f
Cbias_slow bias_slow 0 5f
Cbias_enable bias_enable 0 5f
Cselect_0 select_0 0 5f
Cselect_1 select_1 0 5f
Cselect_2 select_2 0 5f
Cselect_3 select_3 0 5f
Cselect_4 select_4 0 5f
Cselect_5 select_5 0 5f
Cselect_6 select_6 0 5f
Cselect_7 select_7 0 5f
Cselect_8 select_8 0 5f
Cselect_9 select_9 0 5f
Cselect_10 select_10 0 5f
Cselect_11 select_11 0 5f
Cselect_12 select_12 0 5f
Cselect_13 select_13 0 5f
Cselect_14 select_14 0 5f
Cselect_15 select_15 0 5f
Cselect_16 select_16 0 5f
Cselect_17 select_17 0 5f
Cselect_18 select_18 0 5f
Cselect_19 select_19 0 5f
Cselect_20 select_20 0 5f
Cselect_21 select_21 0 5f
Cselect_22 select_22 0 5f
Cselect_23 select_23 0 5f
Cselect_24 select_24 0 5f
Cselect_25 select_25 0 5f
Cselect_26 select_26 0 5f
Cselect_27 select_27 0 5f
Cselect_28 select_28 0 5f
Cselect_29 select_29 0 5f
Cselect_30 select_30 0 5f
Cselect_31 select_31 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(bias_enable) v(busy) v(ready) v(track) v(bus_reset) v(core_hold) v(select_0) v(select_1) v(select_2) v(select_3) v(select_4) v(select_5) v(select_6) v(select_7) v(select_8) v(select_9) v(select_10) v(select_11) v(select_12) v(select_13) v(select_14) v(select_15) v(select_16) v(select_17) v(select_18) v(select_19) v(select_20) v(select_21) v(select_22) v(select_23) v(select_24) v(select_25) v(select_26) v(select_27) v(select_28) v(select_29) v(select_30) v(select_31)
tran 0.1n 1280n 0 1n
rusage time

* thresholds and edges
let vlogic = -1
meas tran vlogic find v(vdd) at=1n
let half = vlogic/2
* rise 45 of clk is the hold edge, rise 46+k opens read slot k, rise 78 ends the frame
let first_read = 46

* READY, TRACK AND BUSY
let ready_rise = -1
let enable_rise = -1
meas tran enable_rise when v(bias_enable)=$&half rise=1
let hold_edge = -1
let track_fall = -1
let busy_rise = -1
let end_edge = -1
let busy_fall = -1
let track_rise = -1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran hold_edge when v(clk)=$&half rise=45
meas tran track_fall when v(track)=$&half fall=1
meas tran busy_rise when v(busy)=$&half rise=1
meas tran end_edge when v(clk)=$&half rise=78
meas tran busy_fall when v(busy)=$&half fall=1
meas tran track_rise when v(track)=$&half rise=1
let ready_cycles = (ready_rise - enable_rise)/7.025n
let read_edge = -1
meas tran read_edge when v(clk)=$&half rise=$&first_read
let track_fall_delay = track_fall - hold_edge
let busy_rise_delay = busy_rise - read_edge
let busy_fall_delay = busy_fall - end_edge
let track_rise_delay = track_rise - end_edge

* READ SLOTS
let select_rise_max = 0
let select_rise_min = 1
let select_fall_max = 0
let reset_rise_max = 0
let reset_width_min = 1
let reset_width_max = 0
let gap_min = 1
let gap_max = 0
let hold_rise_max = 0
let hold_after_reset_min = 1
let select_after_hold_min = 1
let high_min = 10
let glitch_max = -1
let failed = 0
if hold_edge lt 0 or track_fall lt 0 or busy_rise lt 0 or end_edge lt 0 or busy_fall lt 0 or track_rise lt 0 or read_edge lt 0
  let failed = 1
end
let k = 0
while k < 32
  let n = first_read + k
  let edge = -1
  meas tran edge when v(clk)=$&half rise=$&n
  let next_edge = edge + 28.1n

  let select_rise = -1
  let select_fall = -1
  meas tran select_rise when v(select_$&k)=$&half rise=1
  meas tran select_fall when v(select_$&k)=$&half fall=1
  let delay = select_rise - edge
  if delay gt select_rise_max
    let select_rise_max = delay
  end
  if delay lt select_rise_min
    let select_rise_min = delay
  end
  let delay = select_fall - next_edge
  if delay gt select_fall_max
    let select_fall_max = delay
  end

  * bus_reset stays high from the hold slot into slot 0, so its k-th rise opens slot k
  let m = k + 1
  let reset_rise = -1
  let reset_fall = -1
  meas tran reset_fall when v(bus_reset)=$&half fall=$&m
  if k gt 0
    meas tran reset_rise when v(bus_reset)=$&half rise=$&k
    let delay = reset_rise - edge
    if delay gt reset_rise_max
      let reset_rise_max = delay
    end
    let width = reset_fall - reset_rise
    if width lt reset_width_min
      let reset_width_min = width
    end
    if width gt reset_width_max
      let reset_width_max = width
    end
  end
  let gap = select_rise - reset_fall
  if gap lt gap_min
    let gap_min = gap
  end
  if gap gt gap_max
    let gap_max = gap
  end

  let hold_rise = -1
  let hold_fall = -1
  meas tran hold_rise when v(core_hold)=$&half rise=$&m
  meas tran hold_fall when v(core_hold)=$&half fall=$&m
  let delay = hold_rise - edge
  if delay gt hold_rise_max
    let hold_rise_max = delay
  end
  let delay = hold_fall - reset_fall
  if delay lt hold_after_reset_min
    let hold_after_reset_min = delay
  end
  let delay = select_rise - hold_fall
  if delay lt select_after_hold_min
    let select_after_hold_min = delay
  end

  * the selected cell mid-slot, and every select outside its own slot
  let level = -1
  meas tran level find v(select_$&k) at=$&edge+14n
  if level lt high_min
    let high_min = level
  end
  let before = select_rise - 0.1n
  let after = select_fall + 0.1n
  let peak = -1
  meas tran peak max v(select_$&k) from=0 to=$&before
  if peak gt glitch_max
    let glitch_max = peak
  end
  let peak = -1
  meas tran peak max v(select_$&k) from=$&after to=1280n
  if peak gt glitch_max
    let glitch_max = peak
  end

  if enable_rise lt 0 or ready_rise lt 0 or edge lt 0 or select_rise lt 0 or select_fall lt 0 or reset_fall lt 0 or hold_rise lt 0 or hold_fall lt 0 or level lt 0
    let failed = failed + 1
  end
  if k gt 0 and reset_rise lt 0
    let failed = failed + 1
  end
  let k = k + 1
end

* RESULTS
echo "vdd_logic = $&vlogic"
echo "ready_after_enable_cycles = $&ready_cycles"
echo "select_rise_delay_max = $&select_rise_max"
echo "select_rise_delay_min = $&select_rise_min"
echo "select_fall_delay_max = $&select_fall_max"
echo "bus_reset_rise_delay_max = $&reset_rise_max"
echo "bus_reset_width_min = $&reset_width_min"
echo "bus_reset_width_max = $&reset_width_max"
echo "gap_min = $&gap_min"
echo "gap_max = $&gap_max"
echo "core_hold_rise_delay_max = $&hold_rise_max"
echo "core_hold_after_bus_reset_min = $&hold_after_reset_min"
echo "select_after_core_hold_min = $&select_after_hold_min"
echo "selected_level_min = $&high_min"
echo "unselected_peak_max = $&glitch_max"
echo "track_fall_delay = $&track_fall_delay"
echo "busy_rise_delay = $&busy_rise_delay"
echo "busy_fall_delay = $&busy_fall_delay"
echo "track_rise_delay = $&track_rise_delay"
echo "failed_measurements = $&failed"
.endc
.end
