# Rising slew short of the target

In a tt run of core_step.sp the fast-mode output falls at 249 V/us but rises at only 153 V/us (143 V/us at the slow corner), against 200 V/us.

During the rising step only the P pair conducts at first. Its devices carry 190 to 206 uA of the 237 uA tail, because the rest charges the common-source node, which carries the n-wells of the pair and of the switch. The top mirror's output node is driven to vdd by the Miller current, so the top mirror leaves saturation and the top half of the Miller capacitance takes less than its share. Together the two capacitors carry about 180 uA, which gives 164 V/us on 1.1 pF.

This is open. Candidates are a slew boost in the input stage, more tail current, or the pair wells on vdd at the cost of headroom near vdd.
