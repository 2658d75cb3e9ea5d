Arkod follower loop gain, injected at the output, both modes and nine output levels, core with its bias generator
.include fixture/board.inc
.include fixture/bias.inc
.param level=0
.param slow_level=0

* CONTROL
* hold is asserted, so in- reaches the core's vmid pin through the hold switch, which is sized as the
* feedback switch; the loop runs from out to that pin through the injection source below.
vhigh high 0 {vdd_logic}
vslow_unit slow_drive 0 {slow_level*vdd_logic}
xinv_on on_low high vdd_logic 0 sg13g2_inv_1
xinv_enable enable_l on_low vdd_logic 0 sg13g2_inv_1
xinv_hold hold_l on_low vdd_logic 0 sg13g2_inv_1
xinv_slow slow_mid slow_drive vdd_logic 0 sg13g2_inv_1
xinv_slow_out slow_l slow_mid vdd_logic 0 sg13g2_inv_1
xshift_hold hold_l hold hold_b vdd vdd_logic 0 level_shifter

* SAMPLE ON THE BUS
* a cell of 4 pF behind its read switch, plus the bus
vsample sample board_mid {level}
rread sample bus 1k
cbus bus 0 4.5p

* LOOP BREAK
* Voltage injection in series with the feedback path: at DC the loop is closed, so any operating
* point that ngspice finds, the transient one included, is the follower's own. The loop gain is
* -v(out)/v(inverting), exact while the in- gate's impedance is far above that of out.
vtest inverting out dc 0 ac 1

* CORE
xcore bus out inverting hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

.control
set num_threads=1
* the transient operating point, where gmin and source stepping fail (slow mode, high level, slow_cold),
* runs 3 us in steps of 10 ns; at the default 100 ns steps it stopped with "timestep too small"
optran 1 1 1 10n 3u 0
set modes = ( fast slow )
* The output extremes are 1.3 V times the highest gain of the read path (0.93), and the levels within
* 0.3 V of vmid cross the pair handover, where the margin is lowest.
set levels = ( low minus_300mv minus_200mv minus_100mv mid plus_100mv plus_200mv plus_300mv high )
set offsets = ( -1.21 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 1.21 )
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  let slow = mode_index - 1
  alterparam slow_level = $&slow
  let level_index = 1
  repeat 9
    set k = "$&level_index"
    alterparam level = $offsets[$k]
    reset
    save v(out) v(inverting)
    ac dec 40 1e3 3e9
    let loop = -v(out) / v(inverting)
    let loop_re = real(loop)
    let loop_im = imag(loop)
    set wr_vecnames
    set wr_singlescale
    wrdata loop_$modes[$m]_$levels[$k].txt loop_re loop_im
    let level_index = level_index + 1
  end
  let mode_index = mode_index + 1
end
rusage all
.endc
.end
