# Floating current source starved

The floating current source was first biased from stacks that replicate the bottom mirror at 100 uA. In a tt operating point its NMOS carried 10.5 uA instead of 50 uA, because the bottom mirror carries the floating current plus the P pair's share and its Vgs sat 77 mV above the replica's. At Vov 0.6 V the mirror's Vgs moves steeply with current.

The replicas now stand for the mirrors at their mid-range current (1/15 of a mirror at 150 uA), the bottom mirror runs at Vov 0.45 V, and the floating devices were widened. The floating current is 110 uA at mid-scale and 122 to 131 uA at the extremes, at least half the tail as the slew needs.
