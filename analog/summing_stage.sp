.subckt summing_stage fold_n_left fold_n_right fold_p_left fold_p_right gate_p gate_n ib_float ib_cascode vdd vss

* TOP MIRROR
* 290 uA at mid-scale, L 0.8 um because its mismatch led the offset at 0.5 um
xtop_left fold_n_left gate_top vdd vdd sg13_hv_pmos w=98u l=0.8u ng=7
xtop_right fold_n_right gate_top vdd vdd sg13_hv_pmos w=98u l=0.8u ng=7 $ matched to xtop_left
* wide for gm, it sets the damping of the cascoded Miller loop
xtop_cascode_left gate_top cascode_p fold_n_left vdd sg13_hv_pmos w=100u l=0.4u ng=10
xtop_cascode_right gate_p cascode_p fold_n_right vdd sg13_hv_pmos w=100u l=0.4u ng=10 $ matched to xtop_cascode_left

* BOTTOM MIRROR
* 290 uA at mid-scale, Vov 0.45 V, 56 um2
xbottom_left fold_p_left gate_bottom vss vss sg13_hv_nmos w=35u l=1.6u ng=4
xbottom_right fold_p_right gate_bottom vss vss sg13_hv_nmos w=35u l=1.6u ng=4 $ matched to xbottom_left
* wide for gm, as the top cascodes
xbottom_cascode_left gate_bottom cascode_n fold_p_left vss sg13_hv_nmos w=50u l=0.45u ng=5
xbottom_cascode_right gate_n cascode_n fold_p_right vss sg13_hv_nmos w=50u l=0.45u ng=5 $ matched to xbottom_cascode_left

* FLOATING CURRENT SOURCE
* 200 uA fast, more than half the tail, so no cascode turns off in a full-scale step
xfloat_n gate_top float_n gate_bottom vss sg13_hv_nmos w=52.5u l=0.45u ng=6
xfloat_p gate_bottom float_p gate_top vdd sg13_hv_pmos w=70u l=0.4u ng=7

* FLOATING SOURCE BIAS
* pin diode and 10 uA source
xdiode_float ib_float ib_float vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource_float float_n ib_float vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 $ matched to xdiode_float
* replicas at 1/26 of the bottom mirror and the floating NMOS
xstack_n_float float_n float_n stack_n vss sg13_hv_nmos w=2u l=0.45u ng=1
xstack_n_mirror stack_n stack_n vss vss sg13_hv_nmos w=1.333u l=1.6u ng=1
* replicas at 1/26 of the top mirror and 1/17.5 of the floating PMOS
xstack_p_mirror stack_p stack_p vdd vdd sg13_hv_pmos w=3.733u l=0.8u ng=1
xstack_p_float float_p float_p stack_p vdd sg13_hv_pmos w=4u l=0.4u ng=1
xsink_float float_p stack_n vss vss sg13_hv_nmos w=1.333u l=1.6u ng=1

* CASCODE BIAS
xdiode_cascode ib_cascode ib_cascode vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource_cascode cascode_n ib_cascode vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 $ matched to xdiode_cascode
* Vgs about 1.36 V at 10 uA, a Vdsat above the cascode's own
xbias_cascode_n cascode_n cascode_n vss vss sg13_hv_nmos w=0.6u l=2u ng=1
xsink_cascode cascode_p cascode_n vss vss sg13_hv_nmos w=0.6u l=2u ng=1 $ matched to xbias_cascode_n
* Vsg about 1.25 V at 10 uA
xbias_cascode_p cascode_p cascode_p vdd vdd sg13_hv_pmos w=2u l=1.1u ng=1
.ends summing_stage
