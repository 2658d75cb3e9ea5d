.subckt input_stage inp inn fold_n_left fold_n_right fold_p_left fold_p_right ib bias_on bias_off vdd vss

* BIAS
* pin diode, 10 uA puts the pin near vdd - 0.93 V
xdiode ib ib vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
* 34x, 340 uA fast and 170 uA slow, for the slew rate
xtail tail_p ib vdd vdd sg13_hv_pmos w=255u l=1u ng=17

* PMOS PAIR
* Four unit devices a side, 52 um in all: the kit draws the L offset once per instance, so units
* average it, and the wider pair lowers the mirrors' share of the offset. Bulk on the common source
* keeps the pair alive closer to vdd.
xpair_p_plus_1 fold_p_right inp tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_plus_2 fold_p_right inp tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_plus_3 fold_p_right inp tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_plus_4 fold_p_right inp tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_minus_1 fold_p_left inn tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_minus_2 fold_p_left inn tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_minus_3 fold_p_left inn tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1
xpair_p_minus_4 fold_p_left inn tail_p tail_p sg13_hv_pmos w=13u l=0.62u ng=1

* CURRENT SWITCH
* 1.2 times the W/L of one pair side, so the full tail passes with tail_p low enough to keep xtail
* in saturation at the top of the range (ss, 3.0 V).
xswitch switch_out reference tail_p tail_p sg13_hv_pmos w=40u l=0.4u ng=8
* 1:1 into the N tail, Vdsat about 0.25 V
xswitch_diode switch_out switch_out vss vss sg13_hv_nmos w=40u l=1u ng=4
xtail_n tail_n switch_out vss vss sg13_hv_nmos w=40u l=1u ng=4 $ matched to xswitch_diode

* NMOS PAIR
* four units a side, 37 um by 1.52 um in all
xpair_n_plus_1 fold_n_right inp tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_plus_2 fold_n_right inp tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_plus_3 fold_n_right inp tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_plus_4 fold_n_right inp tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_minus_1 fold_n_left inn tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_minus_2 fold_n_left inn tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_minus_3 fold_n_left inn tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1
xpair_n_minus_4 fold_n_left inn tail_n vss sg13_hv_nmos w=9.2u l=1.52u ng=1

* SWITCH REFERENCE
* The header shares the pin diode's gate, so the divider draws nothing while the bias is off.
* 16x the diode, about 1 kOhm in triode
xheader divider_top ib vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6
* 113 and 123 kOhm, the reference at 0.52 of the header output, 12 uA at 3.0 V; drawn as ten straight
* segments of 22 and 24 um in series, which the kit's LVS reads at their drawn length
xdivider_top divider_top reference vss rppd w=0.5u l=220u
xdivider_bottom reference vss vss rppd w=0.5u l=240u
* 0.6 pF against kickback from the switch
xreference_cap reference vss cap_cmim w=20u l=20u

* SLEW BOOST
* Each booster conducts only while in+ and in- differ by more than a threshold voltage, and
* pulls on the cascode source in the direction of the step. Both are off at balance, so the
* loop gain and the offset do not see them.
* rising steps; three times the first size, with the larger Miller capacitors
xboost_n boost_n inp inn vss sg13_hv_nmos w=36u l=0.6u ng=6
* Falling steps. The n-well is on vdd: tied to in-, it was forward-biased at the bottom of the range,
* where boost_p sits above in-, and the booster conducted with source and drain swapped, 20 uA out of
* fold_p_right at fast_hot. Twice the earlier width wins back most of the slew that the body effect takes.
xboost_p boost_p inp inn vdd sg13_hv_pmos w=48u l=0.5u ng=6
* Opened by the class-AB bias detector, so out sees no path through the boosters without bias.
* wide, fold_n_right falls during the boost
xenable_n boost_n bias_off fold_n_right vdd sg13_hv_pmos w=30u l=0.5u ng=4
* Vgs near vdd, so small
xenable_p boost_p bias_on fold_p_right vss sg13_hv_nmos w=6u l=0.6u ng=1
.ends input_stage
