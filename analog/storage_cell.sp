.subckt storage_cell in bus sel sel_b track track_b vdd vss

* SAMPLE CAPACITOR
* bottom plate on vss, so its capacitance to substrate carries no signal
XCs cell vss cap_cmim w=51.6u l=51.6u   $ 4.0 pF
Ctop cell vss 10f                       $ estimate: top plate fringe and via stack to substrate

* WRITE SWITCH
XWN in track cell vss sg13_hv_nmos w=4u l=0.6u ng=2       $ Ron 1 kOhm at mid-scale with the PMOS, 6 ns track time constant
XWP in track_b cell vdd sg13_hv_pmos w=8u l=0.5u ng=2     $ pairs with XWN
* The write switch opens into a 500 Ohm source, so about half of its channel lands on the cell.
XWDN cell track_b cell vss sg13_hv_nmos w=2u l=0.6u ng=1  $ half of XWN
XWDP cell track cell vdd sg13_hv_pmos w=4u l=0.5u ng=1    $ half of XWP

* READ SWITCH
* drain (shared finger) on the bus keeps the off cell below 8 fF there
XRN bus sel cell vss sg13_hv_nmos w=5u l=0.6u ng=2        $ Ron 800 Ohm at mid-scale with the PMOS
XRP bus sel_b cell vdd sg13_hv_pmos w=10u l=0.5u ng=2     $ pairs with XRN
* The read switch takes its whole channel when it closes, so the dummies are full size.
XRDN cell sel_b cell vss sg13_hv_nmos w=5u l=0.6u ng=2    $ same as XRN
XRDP cell sel cell vdd sg13_hv_pmos w=10u l=0.5u ng=2     $ same as XRP

.ends storage_cell
