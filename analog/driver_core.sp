.subckt driver_core inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd vss

* STAGES
xinput inp inn fold_n_left fold_n_right fold_p_left fold_p_right ib1 bias_on bias_off vdd vss input_stage
xsumming fold_n_left fold_n_right fold_p_left fold_p_right gate_p gate_n ib2 ib4 vdd vss summing_stage
xoutput gate_p gate_n fold_n_right fold_p_right out ib3 bias_on bias_off vdd vss output_stage

* INVERTING INPUT SWITCHES
* twice the first size, for the in- pole with the wider pairs' gates
xfeedback_n out hold_b inn vss sg13_hv_nmos w=32u l=0.6u ng=4
xfeedback_p out hold inn vdd sg13_hv_pmos w=80u l=0.5u ng=8
xhold_n vmid hold inn vss sg13_hv_nmos w=32u l=0.6u ng=4
xhold_p vmid hold_b inn vdd sg13_hv_pmos w=80u l=0.5u ng=8

.ends driver_core
