.subckt output_stage gate_p gate_n comp_n comp_p out ib bias_on bias_off vdd vss

* OUTPUT DEVICES
* 1.24 mA quiescent at mid-scale (tt) at the rated lengths, since both gates swing nearly rail to rail
xout_p out gate_p vdd vdd sg13_hv_pmos w=150u l=0.5u ng=25
xout_n out gate_n vss vss sg13_hv_nmos w=90u l=0.6u ng=9

* CLASS-AB CONTROL
* carries the right branch's current, 300 uA at mid-scale (tt); rated lengths, since either drain
* reaches the far rail while the bias is off
xcontrol_n gate_p class_ab_n gate_n vss sg13_hv_nmos w=23.3u l=0.6u ng=2
xcontrol_p gate_n class_ab_p gate_p vdd sg13_hv_pmos w=43.75u l=0.5u ng=4

* CLASS-AB BIAS
* pin diode and 10 uA source
xdiode ib ib vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
xsource class_ab_n ib vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1  $ matched to xdiode
* replicas at 1/10 of xcontrol_n and 1/139 of xout_n, which set the quiescent current from the gm that
* the phase margin needs
xstack_n_control class_ab_n class_ab_n stack_n vss sg13_hv_nmos w=2.33u l=0.6u ng=1
xstack_n_out stack_n stack_n vss vss sg13_hv_nmos w=0.648u l=0.6u ng=1
* replicas at 1/139 of xout_p and 1/10 of xcontrol_p
xstack_p_out stack_p stack_p vdd vdd sg13_hv_pmos w=1.08u l=0.5u ng=1
xstack_p_control class_ab_p class_ab_p stack_p vdd sg13_hv_pmos w=4.375u l=0.5u ng=1
xsink class_ab_p stack_n vss vss sg13_hv_nmos w=1.0u l=0.6u ng=1

* OFF STATE
* Both output gates are pulled to their off rails until the class-AB bias flows, so the output
* neither sources nor sinks while the bias generator is disabled.
* 4x the pin diode, so bias_on stays within 0.2 V of vdd against the load in slow mode
* bias_on and bias_off also open the slew boosters in the input stage.
xdetect bias_on ib vdd vdd sg13_hv_pmos w=30u l=1u ng=4
* defines bias_on without bias, about 355 kOhm; drawn as thirty straight 23 um segments in series
xdetect_load bias_on vss vss rppd w=0.5u l=690u
xinvert_n bias_off bias_on vss vss sg13_hv_nmos w=1u l=0.6u    $ drives two small gates
xinvert_p bias_off bias_on vdd vdd sg13_hv_pmos w=2u l=0.5u    $ twice xinvert_n, balanced edges
xpull_off_p gate_p bias_on vdd vdd sg13_hv_pmos w=2u l=0.5u  $ pull-off, small at the rated length
xpull_off_n gate_n bias_off vss vss sg13_hv_nmos w=1u l=0.6u  $ pull-off, small at the rated length

* MILLER COMPENSATION
* 1.0 pF each into the cascode sources, 25.8 um square (the generator's sides reach 30 um), for the
* margin that the longer mirrors took (doc/notes/core-offset.md). The top plate, the first terminal, is
* on the cascode source and the bottom plate on out, so that the bottom plate's capacitance to the
* substrate loads the output and not the folding nodes.
xmiller_n comp_n out cap_cmim w=25.8u l=25.8u
xmiller_p comp_p out cap_cmim w=25.8u l=25.8u                $ matched to xmiller_n
.ends output_stage
