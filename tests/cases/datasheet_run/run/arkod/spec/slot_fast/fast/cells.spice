* The cells of bench slot_fast
* driver_core, extracted by Magic
.subckt driver_core inp out vdd vss
.ends
* level_shifter
.subckt level_shifter in out out_b vdd vdd_logic vss
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
