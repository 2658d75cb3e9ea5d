.subckt summing_stage fold_n_left fold_n_right fold_p_left fold_p_right gate_p gate_n ib_float ib_cascode vdd vss

* TOP MIRROR
* 350 uA at mid-scale (tt, core_op.sp). L 0.85 um for the offset where one pair conducts alone, which
* its Vth mismatch sets; any longer and the gate pole in the N pair's path costs more margin. Seven
* units a side, since the kit draws the L offset once per instance.
xtop_left_1 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_left_2 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_left_3 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_left_4 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_left_5 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_left_6 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_left_7 fold_n_left gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_1 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_2 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_3 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_4 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_5 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_6 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
xtop_right_7 fold_n_right gate_top vdd vdd sg13_hv_pmos w=14.9u l=0.85u ng=1
* wide for gm, it sets the damping of the cascoded Miller loop
xtop_cascode_left gate_top cascode_p fold_n_left vdd sg13_hv_pmos w=100u l=0.4u ng=10
xtop_cascode_right gate_p cascode_p fold_n_right vdd sg13_hv_pmos w=100u l=0.4u ng=10 $ matched to xtop_cascode_left

* BOTTOM MIRROR
* 405 uA at mid-scale (tt); L 1.9 um and five units a side, for the offset where the P pair conducts
* alone (this mirror's share dominates there); the same W/L as at 1.2 um, for the cascodes' headroom
xbottom_left_1 fold_p_left gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_left_2 fold_p_left gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_left_3 fold_p_left gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_left_4 fold_p_left gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_left_5 fold_p_left gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_right_1 fold_p_right gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_right_2 fold_p_right gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_right_3 fold_p_right gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_right_4 fold_p_right gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
xbottom_right_5 fold_p_right gate_bottom vss vss sg13_hv_nmos w=20.3u l=1.9u ng=1
* Vdsat near 0.2 V at 125 C, for headroom under gate_n, which idles low at the top of the range; in
* five 50 um fingers, which left 79 mV of margin at the corners against 66 to 71 mV in 10 or 40
xbottom_cascode_left gate_bottom cascode_n fold_p_left vss sg13_hv_nmos w=250u l=0.45u ng=5
xbottom_cascode_right gate_n cascode_n fold_p_right vss sg13_hv_nmos w=250u l=0.45u ng=5 $ matched to xbottom_cascode_left

* FLOATING CURRENT SOURCE
* close the left branch between the mirror gates
xfloat_n gate_top float_n gate_bottom vss sg13_hv_nmos w=52.5u l=0.45u ng=6
xfloat_p gate_bottom float_p gate_top vdd sg13_hv_pmos w=70u l=0.4u ng=7

* FLOATING SOURCE BIAS
* pin diode and 10 uA source
xdiode_float ib_float ib_float vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource_float float_n ib_float vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 $ matched to xdiode_float
* replicas at 1/26 of the bottom mirror and 1/26 of the floating NMOS, on 10 uA
xstack_n_float float_n float_n stack_n vss sg13_hv_nmos w=2u l=0.45u ng=1
xstack_n_mirror stack_n stack_n vss vss sg13_hv_nmos w=3.904u l=1.9u ng=1
* replicas at 1/26 of the top mirror and 1/17.5 of the floating PMOS, on 15 uA
xstack_p_mirror stack_p stack_p vdd vdd sg13_hv_pmos w=4.012u l=0.85u ng=1
xstack_p_float float_p float_p stack_p vdd sg13_hv_pmos w=4u l=0.4u ng=1
xsink_float float_p stack_n vss vss sg13_hv_nmos w=5.856u l=1.9u ng=1 $ 1.5 times xstack_n_mirror, 15 uA

* CASCODE BIAS
* Each cascode gate comes from a replica of its cascode on top of a mirror device held in triode, so
* the mirror's Vds follows its Vdsat from corner to corner and between the two bias currents. A plain
* diode let the bottom mirror fall into triode at -40 C in slow mode.
xdiode_cascode ib_cascode ib_cascode vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource_cascode cascode_n ib_cascode vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 $ matched to xdiode_cascode
* cascode replica at 1/40; the mirror device splits the headroom between the bottom mirror and its
* cascodes, 66 mV or more each at the four corners (core_op.sp); it moves that split steeply, 97 and
* 10 mV at 0.50 um wide
xbias_cascode_n cascode_n cascode_n bias_n_mid vss sg13_hv_nmos w=6.25u l=0.45u ng=1
xbias_mirror_n bias_n_mid cascode_n vss vss sg13_hv_nmos w=0.57u l=1.9u ng=1
* the same stack sinks the 10 uA of the PMOS stack
xsink_cascode cascode_p cascode_n sink_mid vss sg13_hv_nmos w=6.25u l=0.45u ng=1 $ matched to xbias_cascode_n
xsink_mirror sink_mid cascode_n vss vss sg13_hv_nmos w=0.57u l=1.9u ng=1 $ matched to xbias_mirror_n
xbias_cascode_p cascode_p cascode_p bias_p_mid vdd sg13_hv_pmos w=2.5u l=0.4u ng=1
xbias_mirror_p bias_p_mid cascode_p vdd vdd sg13_hv_pmos w=0.596u l=0.85u ng=1

.ends summing_stage
