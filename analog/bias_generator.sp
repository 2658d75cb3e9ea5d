.subckt bias_generator iref enable enable_b slow slow_b ib1 ib2 ib3 ib4 vdd vss

* REFERENCE STACK
XMSE iref enable cascode vss sg13_hv_nmos w=4u l=0.6u $ enable switch, 25 mV drop at 10 uA
XMC0 cascode cascode gate vss sg13_hv_nmos w=4u l=1u $ cascode diode, Vds of the mirror set to one Vgs
XMN0 gate gate vss vss sg13_hv_nmos w=8u l=4u $ mirror diode, Vov 0.25 V at 10 uA, sigma 1.2 mV

* HALF BIAS
* a second equal stack in parallel halves every output
XSN cascode slow half vss sg13_hv_nmos w=4u l=0.6u $ ratio switch, NMOS half
XSP cascode slow_b half vdd sg13_hv_pmos w=8u l=0.5u $ ratio switch, PMOS half
XMC1 half cascode half_low vss sg13_hv_nmos w=4u l=1u $ equal to the cascode diode
XMN1 half_low gate vss vss sg13_hv_nmos w=8u l=4u $ equal to the mirror diode

* OUTPUTS
XMO1 ib1 cascode node1 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM1 node1 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror
XMO2 ib2 cascode node2 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM2 node2 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror
XMO3 ib3 cascode node3 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM3 node3 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror
XMO4 ib4 cascode node4 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM4 node4 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror

* DISABLE
* the pin pull-down takes the bench's reference current while disabled
XPD0 iref enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ sinks iref with 0.2 V at the pin
XPD1 cascode enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ cascodes off
XPD2 gate enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ mirrors off
XPD3 half_low enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ no floating node in the half stack
.ends bias_generator
