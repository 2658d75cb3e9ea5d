.subckt bias_generator iref enable enable_b slow slow_b ib1 ib2 ib3 ib4 vdd vss

* REFERENCE STACK
* The reference current enters the cascode diode directly. An enable switch above the stack had 1.05 V
* of gate drive against its own body-raised threshold at slow_cold and passed half the current; the
* pull-downs alone turn the generator off.
XMC0 iref iref gate vss sg13_hv_nmos w=4u l=1u $ cascode diode, Vds of the mirror set to one Vgs
XMN0 gate gate vss vss sg13_hv_nmos w=8u l=4u $ mirror diode, Vov 0.25 V at 10 uA, sigma 1.2 mV

* HALF BIAS
* a second equal stack in parallel halves every output
XSN iref slow half vss sg13_hv_nmos w=4u l=0.6u $ ratio switch, NMOS half
XSP iref slow_b half vdd sg13_hv_pmos w=8u l=0.5u $ ratio switch, PMOS half
XMC1 half iref half_low vss sg13_hv_nmos w=4u l=1u $ equal to the cascode diode
XMN1 half_low gate vss vss sg13_hv_nmos w=8u l=4u $ equal to the mirror diode

* OUTPUTS
XMO1 ib1 iref node1 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM1 node1 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror
XMO2 ib2 iref node2 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM2 node2 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror
XMO3 ib3 iref node3 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM3 node3 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror
XMO4 ib4 iref node4 vss sg13_hv_nmos w=4u l=1u $ output cascode
XMM4 node4 gate vss vss sg13_hv_nmos w=8u l=4u $ 1:1 mirror

* DISABLE
* The pin pull-down takes the bench's reference current while disabled. Only enable_b acts; the enable
* port stays for the shifter pair that drives both.
XPD0 iref enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ sinks iref with 0.2 V at the pin, cascodes off
XPD2 gate enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ mirrors off
XPD3 half_low enable_b vss vss sg13_hv_nmos w=1u l=0.6u $ no floating node in the half stack
.ends bias_generator
