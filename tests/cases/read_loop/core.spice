* a cut-down extracted core: two pair fingers on inn, a feedback switch, a booster and a wire capacitor
.subckt driver_core inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd vss
X0 fold_p_left inn xinput_tail_p xinput_tail_p sg13_hv_pmos ad=2.21p pd=13.68u as=1.235p ps=6.88u w=6.5u l=0.62u
X1 xinput_tail_n inn fold_n_left vss sg13_hv_nmos ad=0.874p pd=4.98u as=1.564p ps=9.88u
+ w=4.6u l=1.52u
X2 inn hold_b out vss sg13_hv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.6u
X3 xinput_boost_n inp inn vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.6u
X4 fold_p_right inp xinput_tail_p xinput_tail_p sg13_hv_pmos w=6.5u l=0.62u
X5 net_1 inn vss rppd l=23u w=0.5u
Cw0 fold_n_left inn 1.2e-14
.ends
.subckt level_shifter in out out_b vdd vdd_logic vss
X0 x inn vss vss sg13_hv_nmos w=12u l=0.6u
.ends
