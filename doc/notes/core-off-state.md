# No defined off state

With every ib pin at zero current the core should draw nothing. In a tt transient of 2 us from zero with the bias removed, the first cut's vdd current fell to 2.4 uA, but gate_n settled at 0.69 V, so the output NMOS sank current from the board and pulled out to 1.5 V. The output gates were left floating when the mirrors were off.

The output stage now holds gate_p at vdd and gate_n at vss through two small pull-offs until the class-AB bias flows. A 4x copy of the ib3 pin diode pulls bias_on up against about 360 kOhm of rppd, and an inverter makes bias_off. In core_op.sp with the bias removed the core draws 14 nA at tt and 0.36 uA at the slow corner, gate_p sits within 2 mV of vdd, gate_n within 1.2 mV of vss, and out stays on the board's mid-supply. With the bias on, bias_on sits 43 mV below vdd in slow mode at tt, so the pull-offs stay off.

The slew boosters first reopened a path. In core_op.sp at tt with the bias removed and in+ at vmid - 1.16 V, the PMOS booster conducted 23 uA from out into fold_p_right, through the P pair in reverse and the current switch to vss, and out moved by -46 mV. Each booster now has a series switch driven by bias_off (PMOS, at fold_n_right) or bias_on (NMOS, at fold_p_right), so the path is open without bias. Out stays within 0.01 mV of the board's mid-supply at all three levels, and the core draws 33 nA at tt and 0.76 uA at the slow corner.
