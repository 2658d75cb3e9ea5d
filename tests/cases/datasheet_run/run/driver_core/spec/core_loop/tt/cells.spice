* The cells of bench core_loop
* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
* driver_core, extracted by Magic
.subckt driver_core inp out vdd vss
.ends
