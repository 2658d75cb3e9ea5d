# No defined off state

With every ib pin at zero current the core should draw nothing. In a tt transient of 2 us from zero with the bias removed, the vdd current fell to 2.4 uA, but gate_n settled at 0.69 V, so the output NMOS sank current from the board and pulled out to 1.5 V. The output gates are left floating when the mirrors are off.

This is open. The gates need pull-offs (gate_p to vdd, gate_n to vss) that are released only while the bias flows, for example driven from a local detector on the ib3 pin.
