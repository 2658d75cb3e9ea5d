kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the port is judged by its specification rows on transistors"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vdd_logic = 1.2 }

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vdd_logic = 1.08 }

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vdd_logic = 1.32 }

[[spec]]
name = "slot_error_fast"
figure = "slot_fast.error_pct"
max = 0.5
unit = "%"
about = "fast mode, full-scale change, 20 ns after the select edge"

[[spec]]
name = "gain"
figure = "linearity.gain"
min = 0.8
max = 1.0
stretch = true
about = "absolute gain, reported"

[[spec]]
name = "phase_margin"
figure = "stability.pm_min_deg"
min = 55
unit = "deg"
about = "worst phase margin of the follower loop"

[[spec]]
name = "supply_fast"
figure = "frame_fast.supply_ma"
max = 3.2
unit = "mA"
corners = ["tt"]
reason = "the specification gives the supply current at the typical corner"
about = "vdd current averaged over a random frame in fast mode"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
unit = "count"
corners = ["tt"]
reason = "logic simulation at one corner"
about = "mismatches of the sequencer's self-checking bench"
