bias generator with its reference current, control from logic and the driver core's diode loads
.include ../../build/blocks/corner.inc
.include ../../analog/level_shifter.sp
.include ../../analog/bias_generator.sp

.param t_enable=1u
.param t_slow=3u
.param t_end=5u

* SUPPLIES
* The generator and its loads have a source of their own, so that its current is the block's alone.
vbias vdd_bias 0 {vdd}
vshift vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
vss vss 0 0

* REFERENCE CURRENT, sourced into the pin from the supply rail as the board does
vref_rail iref_rail 0 {vdd}
iref iref_rail iref 10u
rref iref_rail iref 100meg
cref_pin iref vss 20p $ pad, package and board on the reference pin

* CONTROL
* enable rises at 1 us in fast mode, and slow rises at 3 us, each through two sg13g2 inverters and a
* level shifter, as the sequencer's outputs reach the generator
venable enable_drive 0 pwl(0 0 {t_enable} 0 {t_enable+0.2n} {vdd_logic})
vslow slow_drive 0 pwl(0 0 {t_slow} 0 {t_slow+0.2n} {vdd_logic})
xinv_enable enable_mid enable_drive vdd_logic vss sg13g2_inv_1
xinv_enable_out enable_l enable_mid vdd_logic vss sg13g2_inv_1
xinv_slow slow_mid slow_drive vdd_logic vss sg13g2_inv_1
xinv_slow_out slow_l slow_mid vdd_logic vss sg13g2_inv_1
xshift_enable enable_l enable enable_b vdd vdd_logic vss level_shifter
xshift_slow slow_l slow slow_b vdd vdd_logic vss level_shifter

* GENERATOR
xbias iref enable enable_b slow slow_b ib1 ib2 ib3 ib4 vdd_bias vss bias_generator
cwire_ib1 ib1 vss 20f $ wire load estimate, 200 um of bias line, as in the port
cwire_ib2 ib2 vss 20f $ wire load estimate
cwire_ib3 ib3 vss 20f $ wire load estimate
cwire_ib4 ib4 vss 20f $ wire load estimate

* LOADS
* each bias line ends in the driver core's PMOS diode; the sense sources are the bench's ammeters
vsense1 load1 ib1 0
vsense2 load2 ib2 0
vsense3 load3 ib3 0
vsense4 load4 ib4 0
xload1 load1 load1 vdd_bias vdd_bias sg13_hv_pmos w=7.5u l=1u ng=1 $ input stage diode
xload2 load2 load2 vdd_bias vdd_bias sg13_hv_pmos w=7.5u l=1u ng=1 $ summing stage, floating source diode
xload3 load3 load3 vdd_bias vdd_bias sg13_hv_pmos w=7.5u l=1u ng=1 $ summing stage, cascode diode
xload4 load4 load4 vdd_bias vdd_bias sg13_hv_pmos w=7.5u l=1u ng=1 $ output stage diode

.control
set num_threads=1
option method=gear reltol=1e-4
save enable_drive vdd_logic vbias#branch vshift#branch vsense1#branch vsense2#branch vsense3#branch vsense4#branch
tran 1n 5u 0 5n
rusage time

* EDGES at the logic inputs
let half_logic = v(vdd_logic)[0]/2
let enable_edge = -1
meas tran enable_edge when v(enable_drive)=$&half_logic rise=1

* DISABLED, the last 200 ns before enable
meas tran bias_off avg vbias#branch from=0.8u to=1u
meas tran shift_off avg vshift#branch from=0.8u to=1u
let supply_off_ua = -1e6*bias_off
let shifter_off_ua = -1e6*shift_off
echo "supply_off_ua = $&supply_off_ua"
echo "shifter_off_ua = $&shifter_off_ua"

* FAST AND SLOW, the last 200 ns of each mode, and the settling after enable: the last time that an
* output lies 1% or more from its fast-mode value
let deviation_fast_pct = 0
let deviation_slow_pct = 0
let settle_ns = 0
let failed = 0
foreach k 1 2 3 4
  meas tran fast{$k}_a avg vsense{$k}#branch from=2.8u to=3u
  meas tran slow{$k}_a avg vsense{$k}#branch from=4.8u to=5u
  let fast_ua = 1e6*fast{$k}_a
  let slow_ua = 1e6*slow{$k}_a
  let ratio = fast_ua/slow_ua
  echo "fast{$k}_ua = $&fast_ua"
  echo "slow{$k}_ua = $&slow_ua"
  echo "ratio{$k} = $&ratio"
  let deviation = 100*abs(fast_ua/10 - 1)
  if deviation > deviation_fast_pct
    let deviation_fast_pct = deviation
  end
  let deviation = 100*abs(slow_ua/5 - 1)
  if deviation > deviation_slow_pct
    let deviation_slow_pct = deviation
  end
  let error = abs(vsense{$k}#branch/fast{$k}_a - 1)
  * a failed measure keeps the old value, so start each from one that reads as a failure
  let settled{$k} = -1
  meas tran settled{$k} when error=0.01 fall=last from=$&enable_edge to=3u
  let settled_at = settled{$k}
  let output_ns = 1e9*(settled_at - enable_edge)
  if settled_at < enable_edge
    let failed = failed + 1
  end
  if output_ns > settle_ns
    let settle_ns = output_ns
  end
end
echo "deviation_fast_pct = $&deviation_fast_pct"
echo "deviation_slow_pct = $&deviation_slow_pct"
echo "settle_ns = $&settle_ns"
echo "failed_measurements = $&failed"
.endc
.end
