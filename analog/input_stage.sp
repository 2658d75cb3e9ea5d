.subckt input_stage inp inn fold_n_left fold_n_right fold_p_left fold_p_right ib vdd vss

* BIAS
* pin diode, 10 uA puts the pin near vdd - 0.93 V
xdiode ib ib vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
* 34x, 340 uA fast and 170 uA slow, for the slew rate
xtail tail_p ib vdd vdd sg13_hv_pmos w=255u l=1u ng=17

* PMOS PAIR
* narrow for a Vov near 0.35 V at the full tail, 16 um2 for 1.1 mV
* Bulk on the common source to keep the pair alive closer to vdd.
xpair_p_plus fold_p_right inp tail_p tail_p sg13_hv_pmos w=23u l=0.7u ng=4
xpair_p_minus fold_p_left inn tail_p tail_p sg13_hv_pmos w=23u l=0.7u ng=4

* CURRENT SWITCH
* same device as the pair, so the handover is centred on the reference
xswitch switch_out reference tail_p tail_p sg13_hv_pmos w=23u l=0.7u ng=4
* 1:1 into the N tail, Vdsat about 0.25 V
xswitch_diode switch_out switch_out vss vss sg13_hv_nmos w=40u l=1u ng=4
xtail_n tail_n switch_out vss vss sg13_hv_nmos w=40u l=1u ng=4

* NMOS PAIR
* Vov about 0.4 V at 170 uA, 28 um2 for 1.3 mV
xpair_n_plus fold_n_right inp tail_n vss sg13_hv_nmos w=20u l=1.4u ng=4
xpair_n_minus fold_n_left inn tail_n vss sg13_hv_nmos w=20u l=1.4u ng=4

* SWITCH REFERENCE
* The header shares the pin diode's gate, so the divider draws nothing while the bias is off.
* 16x the diode, about 1 kOhm in triode
xheader divider_top ib vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6
* 120 kOhm each, 12 uA at 3.0 V
xdivider_top divider_top reference vss rppd w=0.5u l=23u b=9
xdivider_bottom reference vss vss rppd w=0.5u l=23u b=9
* 0.6 pF against kickback from the switch
xreference_cap reference vss cap_cmim w=20u l=20u
.ends input_stage
