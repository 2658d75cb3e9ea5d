.subckt level_shifter_strong in out out_b vdd vdd_logic vss

* INPUT COMPLEMENT
XIN_N in_b in vss vss sg13_lv_nmos w=2.22u l=0.13u         $ inv_1 sizes times 3, for the rated-length pull-downs
XIN_P in_b in vdd_logic vdd_logic sg13_lv_pmos w=3.36u l=0.13u   $ inv_1 sizes times 3

* LATCH
XMN1 x in vss vss sg13_hv_nmos w=16u l=0.6u ng=4            $ flips against XMP1 at sf, 1.08 V; rated L, x reaches vdd
XMN2 y in_b vss vss sg13_hv_nmos w=16u l=0.6u ng=4          $ mirror of XMN1
XMP1 x y vdd vdd sg13_hv_pmos w=1u l=0.5u                   $ loses to XMN1 at sf -40 C 3.6 V
XMP2 y x vdd vdd sg13_hv_pmos w=1u l=0.5u                   $ mirror of XMP1

* MISSING LOGIC SUPPLY
XDP absent vss vdd vdd sg13_hv_pmos w=0.3u l=80u            $ long, under 0.6 uA while vdd_logic is up
XDN absent vdd_logic vss vss sg13_hv_nmos w=1u l=1u         $ overpowers XDP at 1.08 V
XMN3 y absent vss vss sg13_hv_nmos w=1u l=0.6u              $ holds the latch at out low

* OUTPUT DRIVERS
* Tapered by about five to 32 write switches and their wire. The phase inverter sits in the out_b path.
XB_N b x vss vss sg13_hv_nmos w=1.5u l=0.6u                 $ light load on x
XB_P b x vdd vdd sg13_hv_pmos w=3u l=0.5u                    $ 2x XB_N, balanced edges
XC_N c b vss vss sg13_hv_nmos w=2u l=0.6u                   $ phase inverter
XC_P c b vdd vdd sg13_hv_pmos w=4u l=0.5u                    $ 2x XC_N, balanced edges
XMO_N mo b vss vss sg13_hv_nmos w=4u l=0.6u ng=2            $ predriver, out
XMO_P mo b vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2            $ 2.5x XMO_N, balanced edges
XMB_N mb c vss vss sg13_hv_nmos w=4u l=0.6u ng=2            $ predriver, out_b, matched to XMO
XMB_P mb c vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2            $ 2.5x XMB_N, balanced edges
XO_N out mo vss vss sg13_hv_nmos w=16u l=0.6u ng=4          $ 0.7 pF in about 0.4 ns
XO_P out mo vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8           $ 2.5x XO_N, balanced edges
XOB_N out_b mb vss vss sg13_hv_nmos w=16u l=0.6u ng=4       $ matched to XO_N
XOB_P out_b mb vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8       $ matched to XO_P

.ends level_shifter_strong
