.subckt bias_generator iref enable enable_b slow slow_b ib1 ib2 ib3 ib4 vdd vss

* REFERENCE STACK
* The reference current enters the cascode diode directly and the stack conducts in both modes and
* while disabled, so the pin and its pad capacitance stay at one voltage. An enable switch above the
* stack once passed half the current at slow_cold (doc/notes/bias-enable-switch.md).
XMC0 iref iref gate vss sg13_hv_nmos w=4u l=1u $ cascode diode, Vds of the mirror set to one Vgs
XMN0 gate gate vss vss sg13_hv_nmos w=8u l=4u ng=2 $ mirror diode, Vov 0.25 V at 10 uA; 4 um fingers as the output halves

* OUTPUTS
* Each output mirror is split into two equal halves. The enable switch sits between the cascode and
* the mirror, and the mode switch cuts the second half in slow mode. Switched there, the cascode gates
* stay on the pin and draw almost no charge from it at an edge (doc/notes/bias-reference-pin.md).
* Only enable and slow_b act. enable_b, slow and vdd stay as ports for the shifter pairs that drive
* the generator and for the port's netlist.
XMO1 ib1 iref source1 vss sg13_hv_nmos w=4u l=1u $ output cascode
XSE1 source1 enable node1 vss sg13_hv_nmos w=4u l=0.6u $ enable switch, 7 mV at 10 uA
XSF1 node1 slow_b fast1 vss sg13_hv_nmos w=2u l=0.6u $ mode switch, 7 mV at 5 uA
XMA1 node1 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, both modes
XMB1 fast1 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, fast mode

XMO2 ib2 iref source2 vss sg13_hv_nmos w=4u l=1u $ output cascode
XSE2 source2 enable node2 vss sg13_hv_nmos w=4u l=0.6u $ enable switch
XSF2 node2 slow_b fast2 vss sg13_hv_nmos w=2u l=0.6u $ mode switch
XMA2 node2 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, both modes
XMB2 fast2 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, fast mode

XMO3 ib3 iref source3 vss sg13_hv_nmos w=4u l=1u $ output cascode
XSE3 source3 enable node3 vss sg13_hv_nmos w=4u l=0.6u $ enable switch
XSF3 node3 slow_b fast3 vss sg13_hv_nmos w=2u l=0.6u $ mode switch
XMA3 node3 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, both modes
XMB3 fast3 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, fast mode

XMO4 ib4 iref source4 vss sg13_hv_nmos w=4u l=1u $ output cascode
XSE4 source4 enable node4 vss sg13_hv_nmos w=4u l=0.6u $ enable switch
XSF4 node4 slow_b fast4 vss sg13_hv_nmos w=2u l=0.6u $ mode switch
XMA4 node4 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, both modes
XMB4 fast4 gate vss vss sg13_hv_nmos w=4u l=4u $ half mirror, fast mode
.ends bias_generator
