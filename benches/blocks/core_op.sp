driver core operating point, offset, input capacitance, supply current and saturation margins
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
set offsets = ( -1.21 0 1.21 )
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

* SATURATION MARGINS
* Vds - Vdsat of every device that must stay in saturation, both modes, the output extremes and the
* pair handover. A pair device, the N tail or the current switch counts only while it carries 2.5 uA
* or more. The output devices are left out: at the extremes they run into triode by design.
* The running minimum is kept in shell variables, since each op starts a new plot.
set scan = ( -1.21 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 1.21 )
set always = ( xinput.xtail.nsg13_hv_pmos xsumming.xtop_left_1.nsg13_hv_pmos xsumming.xtop_right_1.nsg13_hv_pmos xsumming.xtop_cascode_left.nsg13_hv_pmos xsumming.xtop_cascode_right.nsg13_hv_pmos xsumming.xbottom_left_1.nsg13_hv_nmos xsumming.xbottom_right_1.nsg13_hv_nmos xsumming.xbottom_cascode_left.nsg13_hv_nmos xsumming.xbottom_cascode_right.nsg13_hv_nmos xsumming.xfloat_n.nsg13_hv_nmos xsumming.xfloat_p.nsg13_hv_pmos xoutput.xcontrol_n.nsg13_hv_nmos xoutput.xcontrol_p.nsg13_hv_pmos )
set conducting = ( xinput.xpair_p_plus_1.nsg13_hv_pmos xinput.xpair_p_minus_1.nsg13_hv_pmos xinput.xpair_n_plus_1.nsg13_hv_nmos xinput.xpair_n_minus_1.nsg13_hv_nmos xinput.xtail_n.nsg13_hv_nmos xinput.xswitch.nsg13_hv_pmos )
set sat_min = 10
set sat_device = none
set sat_case = none
set boost_max = 0
set boost_case = none
foreach mode_current 10u 5u
  alterparam ibias=$mode_current
  foreach point $scan
    alterparam level=$point
    reset
    op
    foreach device $always
      let margin = @n.xcore.{$device}[vsat]
      if margin < $sat_min
        set sat_min = "$&margin"
        set sat_device = $device
        set sat_case = "bias $mode_current, level $point"
      end
    end
    foreach device $conducting
      let margin = @n.xcore.{$device}[vsat]
      let current = @n.xcore.{$device}[ids]
      if current > 2.5u
        if margin < $sat_min
          set sat_min = "$&margin"
          set sat_device = $device
          set sat_case = "bias $mode_current, level $point"
        end
      end
    end

    * SLEW BOOSTERS
    * Both must be off while in+ and in- agree. A booster whose far terminal passes in- conducts with
    * its source and drain swapped, and its current unbalances the folding nodes.
    foreach device xinput.xboost_n.nsg13_hv_nmos xinput.xboost_p.nsg13_hv_pmos
      let current = 1e6*abs(@n.xcore.{$device}[ids])
      if current > $boost_max
        set boost_max = "$&current"
        set boost_case = "$device, bias $mode_current, level $point"
      end
    end
  end
end
echo "saturation_margin_min_v = $sat_min"
echo "saturation_margin_device: $sat_device, $sat_case V from vmid"
echo "boost_current_max_ua = $boost_max"
echo "boost_current_case: $boost_case V from vmid"
.endc
.end
