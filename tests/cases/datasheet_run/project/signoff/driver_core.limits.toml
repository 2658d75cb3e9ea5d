kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vdd_logic = 1.2 }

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
name = "core_phase_margin"
figure = "core_loop.pm_min_deg"
min = 55
unit = "deg"
cell = "driver_core"
about = "worst phase margin of the extracted driver core alone"
