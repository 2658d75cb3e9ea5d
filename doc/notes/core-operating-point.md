# No operating point in the whole read path

The DC operating point of the read path (storage array, core and the level shifter that drives hold and hold_b) fails at tt, 3.3 V: dynamic and true gmin stepping and source stepping fail, and the transient operating point stops with "timestep too small". Each pair of the three blocks converges. We ran variants of the reproducing deck, each at tt with the first-cut core.

| variant | result |
|---|---|
| whole read path | fails |
| hold and hold_b from ideal sources | converges, 7 s |
| shifter present but unloaded, core hold pins from ideal sources | converges |
| all four in- TGs replaced by a wire from out to in- | converges |
| hold TGs removed, feedback TG driven by the shifter | converges |
| feedback TG replaced by a wire, hold TGs driven by the shifter | fails |
| hold TGs' vmid side moved to a separate 1.65 V source | converges |
| hold TG gates from ideal sources, feedback TG driven by the shifter | converges |
| hold switch NMOS only, gate from the shifter | fails |
| shifter input from an ideal source instead of the inverter | fails |
| 30 kOhm or 100 kOhm of rppd from out to in- | fails |
| second-iteration core | fails |
| second-iteration core, .nodeset of hold at 0 and hold_b at vdd | converges, 6.3 s CPU |

The failure needs the hold TG driven by the shifter and returning in- to vref, the node that the bus reset TG also returns the bus to. While the hold TG conducts, in+ and in- both sit on vref and the follower has no DC feedback, so its output has no defined level. The solution is unique with hold low. The likely mechanism, not shown directly, is that the shifter sets hold through three high-gain inverters, so its iterates during the gmin and source steps swing hold through the hold TG threshold, and the continuation passes through the undefined state and does not recover. A ramp of every supply from zero in a transient stopped the same way near vdd = 1.9 V, when the enable and reset shifters flipped.

This is not fixed in the core. The hold TG and its vmid return are what the bus reset needs, and a weak DC feedback from out to in- did not help. The deck that starts the read path should set hold and hold_b at their idle levels with .nodeset. With that line the whole read path converges with the bias generator in the deck (out 1.650 V, 1.99 mA from vdd).
