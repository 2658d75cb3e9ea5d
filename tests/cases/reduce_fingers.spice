* a flat netlist in the form of Magic's ext2spice, written for tests/test_reduce.py
.subckt core_flat a y vdd vss
X0 y a n1# vdd sg13_hv_pmos ad=1.0p pd=4u as=2.0p ps=6u w=5u l=0.5u
X1 n1# a y vdd sg13_hv_pmos ad=3.0p pd=8u as=4.0p ps=10u w=5u l=0.5u
X2 y n1# vss vss sg13_hv_nmos ad=1.5p pd=5u as=1.5p ps=5u w=2u l=0.6u
X3 vss vss vss vss sg13_hv_nmos ad=2.0p pd=6u as=2.0p ps=6u w=2u l=0.6u
X4 vss vss vss vss sg13_hv_nmos ad=1.0p pd=4u as=1.0p ps=4u w=2u l=0.6u
X5 n1# vdd cap_cmim l=10u w=10u
X6 xr.R1 vss vss rppd l=20u w=0.5u
C0 n1# vss 2.5f
C1 y xr.R1 0.3f
.ends
