driver core operating point, offset, input capacitance and supply current
.include ../../build/blocks/corner.inc
.include ../../analog/input_stage.sp
.include ../../analog/summing_stage.sp
.include ../../analog/output_stage.sp
.include ../../analog/driver_core.sp

.param level=0
.param ibias=10u

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vboard board 0 {vdd/2}
vmid_source mid_pad 0 {vdd/2}
rmid mid_pad vmid 100
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
i4 ib4 0 {ibias}
vhold hold 0 0
vhold_b hold_b 0 {vdd}

* SAMPLE
vsample sample 0 dc {vdd/2+level} ac 1
rread sample inp 1k

xcore inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd 0 driver_core

* LOAD
cload out board 5p
rload out board 2k
cpad out 0 0.3p

.control
set num_threads=1
set currents = ( 10u 5u 0 )
set modes = ( fast slow off )
set offsets = ( -1.16 0 1.16 )
set levels = ( low mid high )
let mode_index = 1
repeat 3
  set m = "$&mode_index"
  alterparam ibias=$currents[$m]
  let level_index = 1
  repeat 3
    set k = "$&level_index"
    alterparam level=$offsets[$k]
    reset
    op
    let supply_ma = -1e3*i(vsupply)
    let offset_mv = 1e3*(v(out) - v(inp))
    let iq_ma = 1e3*@n.xcore.xoutput.xout_n.nsg13_hv_nmos[ids]
    echo "supply_$modes[$m]_$levels[$k]_ma = $&supply_ma"
    let bias_on_v = v(xcore.bias_on)
    echo "bias_on_$modes[$m]_$levels[$k]_v = $&bias_on_v"
    if mode_index = 3
      * released output: out stays on the load's mid-supply
      let out_shift_mv = 1e3*(v(out) - v(board))
      let gate_p_v = v(xcore.gate_p)
      let gate_n_v = v(xcore.gate_n)
      echo "out_shift_off_$levels[$k]_mv = $&out_shift_mv"
      echo "gate_p_off_$levels[$k]_v = $&gate_p_v"
      echo "gate_n_off_$levels[$k]_v = $&gate_n_v"
    end
    if mode_index < 3
      echo "offset_$modes[$m]_$levels[$k]_mv = $&offset_mv"
      echo "out_n_current_$modes[$m]_$levels[$k]_ma = $&iq_ma"
      ac lin 1 1e6 1e6
      let input_ff = 1e15*imag(i(vsample))/(2*pi*1e6)
      echo "input_cap_$modes[$m]_$levels[$k]_ff = $&input_ff"
    end
    let level_index = level_index + 1
  end
  let mode_index = mode_index + 1
end
.endc
.end
