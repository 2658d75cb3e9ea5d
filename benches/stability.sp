Arkod follower loop gain in a read, broken at the pairs' in- gates, both modes and eleven output levels
.include signoff_setup.inc
.include fixture/board.inc
.include fixture/bias.inc
.csparam logic_supply={vdd_logic}

* CONTROL
* hold is released, so the loop closes from out through the feedback switch as in a read
vhigh high 0 {vdd_logic}
vslow_unit slow_drive 0 0
xinv_on on_low high vdd_logic 0 sg13g2_inv_1
xinv_enable enable_l on_low vdd_logic 0 sg13g2_inv_1
xinv_hold hold_l high vdd_logic 0 sg13g2_inv_1
xinv_slow slow_mid slow_drive vdd_logic 0 sg13g2_inv_1
xinv_slow_out slow_l slow_mid vdd_logic 0 sg13g2_inv_1
xshift_hold hold_l hold hold_b vdd vdd_logic 0 level_shifter

* BUS
* The 32 storage cells on the bus with their switches held at the rails, cell 0 selected and the
* track switches open, with the bus wire and the open bus reset of the storage array. The cells' own
* select shifters are left out: with their 32 latches the gmin stepping of slow mode at -40 C failed,
* and the transient point that followed settled into states with the bias off. The selected cell takes
* its level from vsample through 10 kOhm, 40 times the bus impedance at the crossover, and each off
* cell is held at vmid through 10 MOhm behind its open switches.
vsample sample board_mid 0
rlevel sample bus 10k
rinputs inputs board_mid 500
vrail_on rail_on 0 {vdd}
xcell0 inputs bus rail_on 0 0 rail_on vdd 0 storage_cell
xcell1 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell2 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell3 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell4 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell5 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell6 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell7 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell8 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell9 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell10 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell11 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell12 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell13 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell14 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell15 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell16 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell17 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell18 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell19 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell20 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell21 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell22 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell23 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell24 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell25 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell26 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell27 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell28 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell29 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell30 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
xcell31 inputs bus 0 rail_on 0 rail_on vdd 0 storage_cell
rkeep1 xcell1.cell board_mid 10meg
rkeep2 xcell2.cell board_mid 10meg
rkeep3 xcell3.cell board_mid 10meg
rkeep4 xcell4.cell board_mid 10meg
rkeep5 xcell5.cell board_mid 10meg
rkeep6 xcell6.cell board_mid 10meg
rkeep7 xcell7.cell board_mid 10meg
rkeep8 xcell8.cell board_mid 10meg
rkeep9 xcell9.cell board_mid 10meg
rkeep10 xcell10.cell board_mid 10meg
rkeep11 xcell11.cell board_mid 10meg
rkeep12 xcell12.cell board_mid 10meg
rkeep13 xcell13.cell board_mid 10meg
rkeep14 xcell14.cell board_mid 10meg
rkeep15 xcell15.cell board_mid 10meg
rkeep16 xcell16.cell board_mid 10meg
rkeep17 xcell17.cell board_mid 10meg
rkeep18 xcell18.cell board_mid 10meg
rkeep19 xcell19.cell board_mid 10meg
rkeep20 xcell20.cell board_mid 10meg
rkeep21 xcell21.cell board_mid 10meg
rkeep22 xcell22.cell board_mid 10meg
rkeep23 xcell23.cell board_mid 10meg
rkeep24 xcell24.cell board_mid 10meg
rkeep25 xcell25.cell board_mid 10meg
rkeep26 xcell26.cell board_mid 10meg
rkeep27 xcell27.cell board_mid 10meg
rkeep28 xcell28.cell board_mid 10meg
rkeep29 xcell29.cell board_mid 10meg
rkeep30 xcell30.cell board_mid 10meg
rkeep31 xcell31.cell board_mid 10meg
cwire_bus bus 0 100f
xreset_n bus 0 vmid 0 sg13_hv_nmos w=12u l=0.6u ng=4    $ XRSN of the array, open
xreset_p bus rail_on vmid vdd sg13_hv_pmos w=24u l=0.5u ng=4    $ XRSP of the array, open

* CORE
* driver_core_break is the extracted core with the pairs' in- gates on a pin of their own (inn_gate),
* written by measure/read_loop.py. The feedback and hold switches, the boosters' sources and the
* wiring capacitance of in- stay on inn, the driving side.
xcore bus out vmid hold hold_b ib1 ib2 ib3 ib4 vdd 0 inn inn_gate driver_core_break
cwire_out out 0 50f

* LOOP BREAK
* Middlebrook's double injection: a voltage run with vtest, then a current run with itest.
vtest inn_gate inn dc 0 ac 1
itest 0 inn_gate dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
* Each point starts with gmin stepping, not with a plain Newton solve. At -40 C the plain solve
* fails after 100 iterations and leaves the sparse solver an ordering with five to six times the
* fill-in, which the rest of the run pays for. Where gmin and source stepping fail, the transient
* point runs 3 us in steps of 1 ns. KLU solves these points in a third of the time of the default
* solver, with the same loop gains to nine digits at tt.
optran 0 1 1 1n 3u 0
option klu

* SWEEP
* The extremes are 1.3 V times the highest gain of the read path (0.93). The levels within 0.3 V of
* vmid cross the pair handover, where the margin is lowest, and are 50 mV apart above vmid, where the
* N pair takes the tail.
set modes = ( fast slow )
set levels = ( low minus_300mv minus_200mv minus_100mv mid plus_100mv plus_150mv plus_200mv plus_250mv plus_300mv high )
set offsets = ( -1.21 -0.3 -0.2 -0.1 0 0.1 0.15 0.2 0.25 0.3 1.21 )
save v(inn) v(inn_gate) i(vtest)
set wr_vecnames
set wr_singlescale
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  let mode_level = (mode_index - 1) * logic_supply
  alter vslow_unit dc = $&mode_level
  let level_index = 1
  repeat 11
    set k = "$&level_index"
    alter vsample dc = $offsets[$k]
    alter vtest acmag = 1
    alter itest acmag = 0
    ac dec 20 1e3 3e9
    let voltage_re = real(-v(inn) / v(inn_gate))
    let voltage_im = imag(-v(inn) / v(inn_gate))
    wrdata voltage_$modes[$m]_$levels[$k].txt voltage_re voltage_im
    alter vtest acmag = 0
    alter itest acmag = 1
    ac dec 20 1e3 3e9
    let current_re = real(i(vtest) / (1 - i(vtest)))
    let current_im = imag(i(vtest) / (1 - i(vtest)))
    wrdata current_$modes[$m]_$levels[$k].txt current_re current_im
    let level_index = level_index + 1
  end
  let mode_index = mode_index + 1
end
rusage all
.endc
.end
