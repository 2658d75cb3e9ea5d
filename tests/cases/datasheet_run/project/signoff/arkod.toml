include = "signoff/arkod.limits.toml"

[library]
cells = ["level_shifter", "driver_core"]
schematic = "analog/{cell}.sp"

[[cell]]
name = "driver_core"
layout = "build/layout/driver_core.gds"

[[bench]]
name = "slot_fast"
deck = "benches/slot_fast.sp"
post = "python3 -m measure.slot --settle-ns 20"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"
post = "python3 -m measure.linearity linearity"

[[bench]]
name = "stability"
deck = "benches/stability.sp"
post = "python3 -m measure.stability"

[[bench]]
name = "frame_fast"
deck = "benches/frame_fast.sp"
post = "python3 -m measure.frame --settle-ns 20"
