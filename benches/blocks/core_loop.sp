driver core loop gain, broken at the inverting input
.include ../../build/blocks/corner.inc
.include ../../analog/input_stage.sp
.include ../../analog/summing_stage.sp
.include ../../analog/output_stage.sp
.include ../../analog/driver_core.sp

* The core sits in hold, so in- is wired to the vmid port through the hold TG, which has the size of
* the feedback TG and here sees the same level. The inductor closes the loop from out to that port at
* DC and the capacitor injects the test signal, so the loop gain is -v(out)/v(inverting).
.param level=0
.param ibias=10u

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vboard board 0 {vdd/2}
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
i4 ib4 0 {ibias}
vhold hold 0 {vdd}
vhold_b hold_b 0 0

* BUS AND SAMPLE
vsample sample 0 {vdd/2+level}
rread sample inp 1k
cbus inp 0 4.5p

* LOOP BREAK
lbreak out inverting 1k
cinject inverting test 1
vtest test 0 dc 0 ac 1

xcore inp out inverting hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

* LOAD
cload out board 5p
rload out board 2k
cpad out 0 0.3p

.control
set num_threads=1
option method=gear reltol=1e-4
set currents = ( 10u 5u )
set modes = ( fast slow )
set offsets = ( -1.21 0 1.21 )
set levels = ( low mid high )
let pm_min = 360
let scan_min = 360
let scan_level = 0
let point_index = 1
* nominal Miller capacitance, both halves
let miller = 1.1e-12
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  let level_index = 1
  repeat 3
    set k = "$&level_index"
    alterparam ibias=$currents[$m]
    alterparam level=$offsets[$k]
    reset
    save out inverting
    ac dec 50 1e3 3e9
    let loop = -v(out)/v(inverting)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)

    * stale values read as -1
    let crossover = -1
    let phase_at_crossover = -1
    let gain_10meg = -1
    let f180 = -1
    let gain_at_180 = 1
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at_crossover find loop_phase at=crossover
    meas ac dc_gain find loop_db at=1e3
    meas ac gain_10meg find loop_db at=1e7
    meas ac f180 when loop_phase=-180 fall=1
    meas ac gain_at_180 find loop_db at=f180

    let crossover_mhz = crossover/1e6
    let margin = 180 + phase_at_crossover
    let gain_margin = -gain_at_180
    let input_gm_ms = 1e3*10^(gain_10meg/20)*2*pi*1e7*miller
    echo "crossover_mhz_$modes[$m]_$levels[$k] = $&crossover_mhz"
    echo "pm_$modes[$m]_$levels[$k]_deg = $&margin"
    echo "gain_margin_$modes[$m]_$levels[$k]_db = $&gain_margin"
    echo "input_gm_$modes[$m]_$levels[$k]_ms = $&input_gm_ms"
    echo "dc_gain_$modes[$m]_$levels[$k]_db = $&dc_gain"
    if margin < pm_min
      let pm_min = margin
    end
    let level_index = level_index + 1
  end
  let mode_index = mode_index + 1
end
echo "pm_min_deg = $&pm_min"

* SCAN AROUND MID-SCALE
* The pair handover puts the lowest margin a little above vmid, between the three levels above.
set scan = ( -0.3 -0.2 -0.1 0 0.1 0.2 0.3 )
let mode_index = 1
repeat 2
  set m = "$&mode_index"
  alterparam ibias=$currents[$m]
  let point_index = 1
  repeat 7
    set k = "$&point_index"
    alterparam level=$scan[$k]
    reset
    save out inverting
    ac dec 50 1e6 3e9
    let loop = -v(out)/v(inverting)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let crossover = -1
    let phase_at_crossover = -1
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at_crossover find loop_phase at=crossover
    let margin = 180 + phase_at_crossover
    if margin < scan_min
      let scan_min = margin
      let scan_level = $scan[$k]
    end
    let point_index = point_index + 1
  end
  let mode_index = mode_index + 1
end
echo "pm_scan_min_deg = $&scan_min"
echo "pm_scan_min_level_v = $&scan_level"
.endc
.end
