Arkod model: driver core static transfer, loop gain and noise across the output range
.include signoff_setup.inc
.include ../fixture/board.inc
.include ../fixture/bias.inc
.param level=0
.param slow_level=0
.csparam logic_supply={vdd_logic}

* CONTROL
* hold asserted, so in- reaches the core's vmid pin through the hold switch, which is sized as the
* feedback switch; the loop closes from out through vtest
vhigh high 0 {vdd_logic}
vslow_unit slow_drive 0 {slow_level*vdd_logic}
xinv_on on_low high vdd_logic 0 sg13g2_inv_1
xinv_enable enable_l on_low vdd_logic 0 sg13g2_inv_1
xinv_hold hold_l on_low vdd_logic 0 sg13g2_inv_1
xinv_slow slow_mid slow_drive vdd_logic 0 sg13g2_inv_1
xinv_slow_out slow_l slow_mid vdd_logic 0 sg13g2_inv_1
xshift_hold hold_l hold hold_b vdd vdd_logic 0 level_shifter

* SAMPLE ON THE BUS
* The bench resistor is noiseless, so that .noise gives the core alone; the model adds the sampled
* kT/C of the cell and the bus.
vsample sample board_mid dc {level}
rread sample bus 1k noisy=0
cbus bus 0 4.5p

* LOOP BREAK
vtest inverting out dc 0 ac 1

* CORE
xcore bus out inverting hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

.control
set num_threads=1

* OPERATING POINT
* Each point starts with gmin stepping, not with a plain Newton solve, which fails at -40 C and
* leaves the sparse solver an ordering with about five times the fill-in. The mode and the level
* are set by alter, so the circuit is ordered once and not reloaded by reset for each case: 54 s
* against 199 s of CPU at fast, with the same figures (doc/notes/port-model.md).
optran 0 1 1 10n 3u 0
set wr_vecnames
set wr_singlescale
set modes = ( fast slow )
set names = ( minus_1210mv minus_600mv mid plus_600mv plus_1210mv )
set offsets = ( -1.21 -0.6 0 0.6 1.21 )
set slow_names = ( minus_1210mv mid plus_1210mv )
set slow_offsets = ( -1.21 0 1.21 )
let mode_index = 1
let level_index = 1
let count = 5
repeat 2
  set m = "$&mode_index"
  let mode_level = (mode_index - 1) * logic_supply
  alter vslow_unit dc = $&mode_level
  alter vsample dc = 0

  * output noise at mid-scale, fast mode
  if mode_index = 1
    alter @vsample[acmag] = 1
    alter @vtest[acmag] = 0
    noise v(out) vsample dec 20 1e3 1e9
    print onoise_total > core_noise.txt
    alter @vsample[acmag] = 0
    alter @vtest[acmag] = 1
  end

  * static transfer across the range, each point started from the last
  dc vsample -1.25 1.25 0.05
  let input = v(bus)
  let output = v(out)
  wrdata transfer_$modes[$m].txt input output

  * loop gain at each level, injected at out
  if mode_index = 1
    set level_names = ( $names )
    set level_offsets = ( $offsets )
  else
    set level_names = ( $slow_names )
    set level_offsets = ( $slow_offsets )
  end
  let level_index = 1
  let count = 5 - 2 * (mode_index - 1)
  while level_index <= count
    set k = "$&level_index"
    alter vsample dc = $level_offsets[$k]
    ac dec 20 1e3 3e9
    let loop_re = real(-v(out) / v(inverting))
    let loop_im = imag(-v(out) / v(inverting))
    wrdata loop_$modes[$m]_$level_names[$k].txt loop_re loop_im
    let level_index = level_index + 1
  end
  let mode_index = mode_index + 1
end
rusage all
.endc
.end
