.subckt summing_stage fold_n_left fold_n_right fold_p_left fold_p_right gate_p gate_n ib_float ib_cascode vdd vss

* TOP MIRROR
* 465 uA at mid-scale (tt), so that the right branch keeps about 290 uA beside the pair's 170 uA to
* charge the Miller capacitor in a full-scale change; L 1.2 um because the input-referred share of a
* mirror grows with the root of its current and falls only with its length
xtop_left fold_n_left gate_top vdd vdd sg13_hv_pmos w=147u l=1.2u ng=7
xtop_right fold_n_right gate_top vdd vdd sg13_hv_pmos w=147u l=1.2u ng=7 $ matched to xtop_left
* wide for gm, it sets the damping of the cascoded Miller loop
xtop_cascode_left gate_top cascode_p fold_n_left vdd sg13_hv_pmos w=100u l=0.4u ng=10
xtop_cascode_right gate_p cascode_p fold_n_right vdd sg13_hv_pmos w=100u l=0.4u ng=10 $ matched to xtop_cascode_left

* BOTTOM MIRROR
* 465 uA at mid-scale (tt), as the top mirror; L 2 um for the offset, no longer because its pole sits
* in the P pair's path and took the margin at the fast corner below 55 deg at L 2.4 um
xbottom_left fold_p_left gate_bottom vss vss sg13_hv_nmos w=43.75u l=2u ng=5
xbottom_right fold_p_right gate_bottom vss vss sg13_hv_nmos w=43.75u l=2u ng=5 $ matched to xbottom_left
* wide for gm, as the top cascodes
xbottom_cascode_left gate_bottom cascode_n fold_p_left vss sg13_hv_nmos w=50u l=0.45u ng=5
xbottom_cascode_right gate_n cascode_n fold_p_right vss sg13_hv_nmos w=50u l=0.45u ng=5 $ matched to xbottom_cascode_left

* FLOATING CURRENT SOURCE
* close the left branch between the mirror gates; xfloat_p carries about 320 uA at mid-scale (tt)
xfloat_n gate_top float_n gate_bottom vss sg13_hv_nmos w=52.5u l=0.45u ng=6
xfloat_p gate_bottom float_p gate_top vdd sg13_hv_pmos w=70u l=0.4u ng=7

* FLOATING SOURCE BIAS
* pin diode and 10 uA source
xdiode_float ib_float ib_float vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource_float float_n ib_float vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 $ matched to xdiode_float
* replicas at 1/39 of the bottom mirror and 1/26 of the floating NMOS, on 10 uA
xstack_n_float float_n float_n stack_n vss sg13_hv_nmos w=2u l=0.45u ng=1
xstack_n_mirror stack_n stack_n vss vss sg13_hv_nmos w=1.122u l=2u ng=1
* replicas at 1/39 of the top mirror and 1/17.5 of the floating PMOS, on 15 uA
xstack_p_mirror stack_p stack_p vdd vdd sg13_hv_pmos w=3.769u l=1.2u ng=1
xstack_p_float float_p float_p stack_p vdd sg13_hv_pmos w=4u l=0.4u ng=1
xsink_float float_p stack_n vss vss sg13_hv_nmos w=1.683u l=2u ng=1 $ 1.5 times xstack_n_mirror, 15 uA

* CASCODE BIAS
xdiode_cascode ib_cascode ib_cascode vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource_cascode cascode_n ib_cascode vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 $ matched to xdiode_cascode
* Vgs about 1.54 V at 10 uA (tt), so the bottom mirror's drains sit near 0.56 V at mid-scale, 0.46 V
* at slow_cold: at 0.6/2 um they sat at 0.35 V there, too near ground for the mirror's higher current
xbias_cascode_n cascode_n cascode_n vss vss sg13_hv_nmos w=0.4u l=2u ng=1
xsink_cascode cascode_p cascode_n vss vss sg13_hv_nmos w=0.4u l=2u ng=1 $ matched to xbias_cascode_n
* Vsg about 1.49 V at 10 uA (tt), so the top mirror's drains sit 0.42 V below vdd at mid-scale, 0.38 V
* at slow_cold
xbias_cascode_p cascode_p cascode_p vdd vdd sg13_hv_pmos w=1u l=1.1u ng=1
.ends summing_stage
