.subckt output_stage gate_p gate_n comp_n comp_p out ib vdd vss

* OUTPUT DEVICES
* 0.8 mA quiescent at the rated lengths, since both gates swing nearly rail to rail
xout_p out gate_p vdd vdd sg13_hv_pmos w=150u l=0.5u ng=25
xout_n out gate_n vss vss sg13_hv_nmos w=90u l=0.6u ng=9

* CLASS-AB CONTROL
* carries the floating current, about 130 uA fast
xcontrol_n gate_p class_ab_n gate_n vss sg13_hv_nmos w=10u l=0.45u ng=1
xcontrol_p gate_n class_ab_p gate_p vdd sg13_hv_pmos w=20u l=0.4u ng=2

* CLASS-AB BIAS
* pin diode and 10 uA source
xdiode ib ib vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource class_ab_n ib vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
* replicas at 1/5 of xcontrol_n and 1/90 of xout_n
xstack_n_control class_ab_n class_ab_n stack_n vss sg13_hv_nmos w=2u l=0.45u ng=1
xstack_n_out stack_n stack_n vss vss sg13_hv_nmos w=1.0u l=0.6u ng=1
* replicas at 1/90 of xout_p and 1/5 of xcontrol_p
xstack_p_out stack_p stack_p vdd vdd sg13_hv_pmos w=1.667u l=0.5u ng=1
xstack_p_control class_ab_p class_ab_p stack_p vdd sg13_hv_pmos w=4u l=0.4u ng=1
xsink class_ab_p stack_n vss vss sg13_hv_nmos w=1.0u l=0.6u ng=1

* MILLER COMPENSATION
* 0.55 pF each into the cascode sources
xmiller_n out comp_n cap_cmim w=19.15u l=19.15u
xmiller_p out comp_p cap_cmim w=19.15u l=19.15u
* bottom-plate estimate, 10% of each capacitor, plates on out
cplate_n out vss 55f
cplate_p out vss 55f
.ends output_stage
