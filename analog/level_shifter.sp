.subckt level_shifter in out out_b vdd vdd_logic vss

* INPUT COMPLEMENT
XIN_N in_b in vss vss sg13_lv_nmos w=1.48u l=0.13u         $ inv_1 sizes times 2, for the rated-length pull-downs
XIN_P in_b in vdd_logic vdd_logic sg13_lv_pmos w=2.24u l=0.13u   $ inv_1 sizes times 2

* LATCH
* The pull-downs see only vdd_logic on their gates, so they are wide and the pull-ups narrow.
XMN1 x in vss vss sg13_hv_nmos w=12u l=0.6u ng=2            $ flips against XMP1 at sf, 1.08 V; rated L, x reaches vdd
XMN2 y in_b vss vss sg13_hv_nmos w=12u l=0.6u ng=2          $ mirror of XMN1
XMP1 x y vdd vdd sg13_hv_pmos w=1u l=0.5u                  $ loses to XMN1 at sf -40 C 3.6 V
XMP2 y x vdd vdd sg13_hv_pmos w=1u l=0.5u                  $ mirror of XMP1

* MISSING LOGIC SUPPLY
* absent is high while vdd_logic is below the hv threshold and pulls y low, so out stays low.
XDP absent vss vdd vdd sg13_hv_pmos w=0.3u l=80u            $ long, under 0.6 uA while vdd_logic is up
XDN absent vdd_logic vss vss sg13_hv_nmos w=1u l=1u         $ overpowers XDP at 1.08 V
XMN3 y absent vss vss sg13_hv_nmos w=1u l=0.6u              $ holds the latch at out low

* OUTPUT DRIVERS
* Both outputs follow node x. The extra inverter in the out path costs one small stage of skew.
XB_N b x vss vss sg13_hv_nmos w=1u l=0.6u                   $ light load on x
XB_P b x vdd vdd sg13_hv_pmos w=2u l=0.5u                    $ 2x XB_N, balanced edges
XC_N c b vss vss sg13_hv_nmos w=0.8u l=0.6u                 $ phase inverter, kept small
XC_P c b vdd vdd sg13_hv_pmos w=1.6u l=0.5u                  $ 2x XC_N, balanced edges
XO_N out c vss vss sg13_hv_nmos w=2u l=0.6u                 $ one read switch and dummy in 0.3 ns
XO_P out c vdd vdd sg13_hv_pmos w=5u l=0.5u                  $ 2.5x XO_N, balanced edges
XOB_N out_b b vss vss sg13_hv_nmos w=2u l=0.6u              $ matched to XO_N
XOB_P out_b b vdd vdd sg13_hv_pmos w=5u l=0.5u              $ matched to XO_P

.ends level_shifter
