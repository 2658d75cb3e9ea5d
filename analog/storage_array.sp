.subckt storage_array in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ bus vmid vref
+ sel_l0 sel_l1 sel_l2 sel_l3 sel_l4 sel_l5 sel_l6 sel_l7 sel_l8 sel_l9 sel_l10 sel_l11 sel_l12 sel_l13 sel_l14 sel_l15
+ sel_l16 sel_l17 sel_l18 sel_l19 sel_l20 sel_l21 sel_l22 sel_l23 sel_l24 sel_l25 sel_l26 sel_l27 sel_l28 sel_l29 sel_l30 sel_l31
+ reset_l track_l vdd vdd_logic vss

* RESERVOIR
* The damping resistor sets the series RLC with the bond wire just under critical, so vref
* is back within 0.3 mV by the end of a 1.5 ns reset and does not ring.
XCres vref vss cap_cmim w=163.3u l=163.3u                $ 40 pF
XRdamp vref vmid vss rppd w=20u l=0.58u b=0              $ 11 Ohm, damping ratio 0.8 with the 2 nH bond wire

* BUS RESET
XRSN bus reset vref vss sg13_hv_nmos w=12u l=0.6u ng=4      $ Ron under 460 Ohm over the bus range
XRSP bus reset_b vref vdd sg13_hv_pmos w=24u l=0.5u ng=4    $ pairs with XRSN
XLSR reset_l reset reset_b vdd vdd_logic vss level_shifter
Cw_reset reset vss 5f                                     $ wire estimate
Cw_reset_b reset_b vss 5f                                 $ wire estimate

* TRACK
XLST track_l track track_b vdd vdd_logic vss level_shifter_strong
Cw_track track vss 100f                                   $ wire estimate, both rows
Cw_track_b track_b vss 100f                               $ wire estimate, both rows

* BUS WIRE
* estimate 100 fF, spread over the 16 columns
Cw_bus0 bus vss 6.25f
Cw_bus1 bus vss 6.25f
Cw_bus2 bus vss 6.25f
Cw_bus3 bus vss 6.25f
Cw_bus4 bus vss 6.25f
Cw_bus5 bus vss 6.25f
Cw_bus6 bus vss 6.25f
Cw_bus7 bus vss 6.25f
Cw_bus8 bus vss 6.25f
Cw_bus9 bus vss 6.25f
Cw_bus10 bus vss 6.25f
Cw_bus11 bus vss 6.25f
Cw_bus12 bus vss 6.25f
Cw_bus13 bus vss 6.25f
Cw_bus14 bus vss 6.25f
Cw_bus15 bus vss 6.25f

* UPPER ROW
XC0 in0 bus sel0 sel_b0 track track_b vdd vss storage_cell
XLS0 sel_l0 sel0 sel_b0 vdd vdd_logic vss level_shifter
Cw_sel0 sel0 vss 3f                                    $ wire estimate
Cw_sel_b0 sel_b0 vss 3f                                $ wire estimate
XC1 in1 bus sel1 sel_b1 track track_b vdd vss storage_cell
XLS1 sel_l1 sel1 sel_b1 vdd vdd_logic vss level_shifter
Cw_sel1 sel1 vss 3f                                    $ wire estimate
Cw_sel_b1 sel_b1 vss 3f                                $ wire estimate
XC2 in2 bus sel2 sel_b2 track track_b vdd vss storage_cell
XLS2 sel_l2 sel2 sel_b2 vdd vdd_logic vss level_shifter
Cw_sel2 sel2 vss 3f                                    $ wire estimate
Cw_sel_b2 sel_b2 vss 3f                                $ wire estimate
XC3 in3 bus sel3 sel_b3 track track_b vdd vss storage_cell
XLS3 sel_l3 sel3 sel_b3 vdd vdd_logic vss level_shifter
Cw_sel3 sel3 vss 3f                                    $ wire estimate
Cw_sel_b3 sel_b3 vss 3f                                $ wire estimate
XC4 in4 bus sel4 sel_b4 track track_b vdd vss storage_cell
XLS4 sel_l4 sel4 sel_b4 vdd vdd_logic vss level_shifter
Cw_sel4 sel4 vss 3f                                    $ wire estimate
Cw_sel_b4 sel_b4 vss 3f                                $ wire estimate
XC5 in5 bus sel5 sel_b5 track track_b vdd vss storage_cell
XLS5 sel_l5 sel5 sel_b5 vdd vdd_logic vss level_shifter
Cw_sel5 sel5 vss 3f                                    $ wire estimate
Cw_sel_b5 sel_b5 vss 3f                                $ wire estimate
XC6 in6 bus sel6 sel_b6 track track_b vdd vss storage_cell
XLS6 sel_l6 sel6 sel_b6 vdd vdd_logic vss level_shifter
Cw_sel6 sel6 vss 3f                                    $ wire estimate
Cw_sel_b6 sel_b6 vss 3f                                $ wire estimate
XC7 in7 bus sel7 sel_b7 track track_b vdd vss storage_cell
XLS7 sel_l7 sel7 sel_b7 vdd vdd_logic vss level_shifter
Cw_sel7 sel7 vss 3f                                    $ wire estimate
Cw_sel_b7 sel_b7 vss 3f                                $ wire estimate
XC8 in8 bus sel8 sel_b8 track track_b vdd vss storage_cell
XLS8 sel_l8 sel8 sel_b8 vdd vdd_logic vss level_shifter
Cw_sel8 sel8 vss 3f                                    $ wire estimate
Cw_sel_b8 sel_b8 vss 3f                                $ wire estimate
XC9 in9 bus sel9 sel_b9 track track_b vdd vss storage_cell
XLS9 sel_l9 sel9 sel_b9 vdd vdd_logic vss level_shifter
Cw_sel9 sel9 vss 3f                                    $ wire estimate
Cw_sel_b9 sel_b9 vss 3f                                $ wire estimate
XC10 in10 bus sel10 sel_b10 track track_b vdd vss storage_cell
XLS10 sel_l10 sel10 sel_b10 vdd vdd_logic vss level_shifter
Cw_sel10 sel10 vss 3f                                    $ wire estimate
Cw_sel_b10 sel_b10 vss 3f                                $ wire estimate
XC11 in11 bus sel11 sel_b11 track track_b vdd vss storage_cell
XLS11 sel_l11 sel11 sel_b11 vdd vdd_logic vss level_shifter
Cw_sel11 sel11 vss 3f                                    $ wire estimate
Cw_sel_b11 sel_b11 vss 3f                                $ wire estimate
XC12 in12 bus sel12 sel_b12 track track_b vdd vss storage_cell
XLS12 sel_l12 sel12 sel_b12 vdd vdd_logic vss level_shifter
Cw_sel12 sel12 vss 3f                                    $ wire estimate
Cw_sel_b12 sel_b12 vss 3f                                $ wire estimate
XC13 in13 bus sel13 sel_b13 track track_b vdd vss storage_cell
XLS13 sel_l13 sel13 sel_b13 vdd vdd_logic vss level_shifter
Cw_sel13 sel13 vss 3f                                    $ wire estimate
Cw_sel_b13 sel_b13 vss 3f                                $ wire estimate
XC14 in14 bus sel14 sel_b14 track track_b vdd vss storage_cell
XLS14 sel_l14 sel14 sel_b14 vdd vdd_logic vss level_shifter
Cw_sel14 sel14 vss 3f                                    $ wire estimate
Cw_sel_b14 sel_b14 vss 3f                                $ wire estimate
XC15 in15 bus sel15 sel_b15 track track_b vdd vss storage_cell
XLS15 sel_l15 sel15 sel_b15 vdd vdd_logic vss level_shifter
Cw_sel15 sel15 vss 3f                                    $ wire estimate
Cw_sel_b15 sel_b15 vss 3f                                $ wire estimate

* LOWER ROW
XC16 in16 bus sel16 sel_b16 track track_b vdd vss storage_cell
XLS16 sel_l16 sel16 sel_b16 vdd vdd_logic vss level_shifter
Cw_sel16 sel16 vss 3f                                    $ wire estimate
Cw_sel_b16 sel_b16 vss 3f                                $ wire estimate
XC17 in17 bus sel17 sel_b17 track track_b vdd vss storage_cell
XLS17 sel_l17 sel17 sel_b17 vdd vdd_logic vss level_shifter
Cw_sel17 sel17 vss 3f                                    $ wire estimate
Cw_sel_b17 sel_b17 vss 3f                                $ wire estimate
XC18 in18 bus sel18 sel_b18 track track_b vdd vss storage_cell
XLS18 sel_l18 sel18 sel_b18 vdd vdd_logic vss level_shifter
Cw_sel18 sel18 vss 3f                                    $ wire estimate
Cw_sel_b18 sel_b18 vss 3f                                $ wire estimate
XC19 in19 bus sel19 sel_b19 track track_b vdd vss storage_cell
XLS19 sel_l19 sel19 sel_b19 vdd vdd_logic vss level_shifter
Cw_sel19 sel19 vss 3f                                    $ wire estimate
Cw_sel_b19 sel_b19 vss 3f                                $ wire estimate
XC20 in20 bus sel20 sel_b20 track track_b vdd vss storage_cell
XLS20 sel_l20 sel20 sel_b20 vdd vdd_logic vss level_shifter
Cw_sel20 sel20 vss 3f                                    $ wire estimate
Cw_sel_b20 sel_b20 vss 3f                                $ wire estimate
XC21 in21 bus sel21 sel_b21 track track_b vdd vss storage_cell
XLS21 sel_l21 sel21 sel_b21 vdd vdd_logic vss level_shifter
Cw_sel21 sel21 vss 3f                                    $ wire estimate
Cw_sel_b21 sel_b21 vss 3f                                $ wire estimate
XC22 in22 bus sel22 sel_b22 track track_b vdd vss storage_cell
XLS22 sel_l22 sel22 sel_b22 vdd vdd_logic vss level_shifter
Cw_sel22 sel22 vss 3f                                    $ wire estimate
Cw_sel_b22 sel_b22 vss 3f                                $ wire estimate
XC23 in23 bus sel23 sel_b23 track track_b vdd vss storage_cell
XLS23 sel_l23 sel23 sel_b23 vdd vdd_logic vss level_shifter
Cw_sel23 sel23 vss 3f                                    $ wire estimate
Cw_sel_b23 sel_b23 vss 3f                                $ wire estimate
XC24 in24 bus sel24 sel_b24 track track_b vdd vss storage_cell
XLS24 sel_l24 sel24 sel_b24 vdd vdd_logic vss level_shifter
Cw_sel24 sel24 vss 3f                                    $ wire estimate
Cw_sel_b24 sel_b24 vss 3f                                $ wire estimate
XC25 in25 bus sel25 sel_b25 track track_b vdd vss storage_cell
XLS25 sel_l25 sel25 sel_b25 vdd vdd_logic vss level_shifter
Cw_sel25 sel25 vss 3f                                    $ wire estimate
Cw_sel_b25 sel_b25 vss 3f                                $ wire estimate
XC26 in26 bus sel26 sel_b26 track track_b vdd vss storage_cell
XLS26 sel_l26 sel26 sel_b26 vdd vdd_logic vss level_shifter
Cw_sel26 sel26 vss 3f                                    $ wire estimate
Cw_sel_b26 sel_b26 vss 3f                                $ wire estimate
XC27 in27 bus sel27 sel_b27 track track_b vdd vss storage_cell
XLS27 sel_l27 sel27 sel_b27 vdd vdd_logic vss level_shifter
Cw_sel27 sel27 vss 3f                                    $ wire estimate
Cw_sel_b27 sel_b27 vss 3f                                $ wire estimate
XC28 in28 bus sel28 sel_b28 track track_b vdd vss storage_cell
XLS28 sel_l28 sel28 sel_b28 vdd vdd_logic vss level_shifter
Cw_sel28 sel28 vss 3f                                    $ wire estimate
Cw_sel_b28 sel_b28 vss 3f                                $ wire estimate
XC29 in29 bus sel29 sel_b29 track track_b vdd vss storage_cell
XLS29 sel_l29 sel29 sel_b29 vdd vdd_logic vss level_shifter
Cw_sel29 sel29 vss 3f                                    $ wire estimate
Cw_sel_b29 sel_b29 vss 3f                                $ wire estimate
XC30 in30 bus sel30 sel_b30 track track_b vdd vss storage_cell
XLS30 sel_l30 sel30 sel_b30 vdd vdd_logic vss level_shifter
Cw_sel30 sel30 vss 3f                                    $ wire estimate
Cw_sel_b30 sel_b30 vss 3f                                $ wire estimate
XC31 in31 bus sel31 sel_b31 track track_b vdd vss storage_cell
XLS31 sel_l31 sel31 sel_b31 vdd vdd_logic vss level_shifter
Cw_sel31 sel31 vss 3f                                    $ wire estimate
Cw_sel_b31 sel_b31 vss 3f                                $ wire estimate

.ends storage_array
