include = "signoff/driver_core.limits.toml"

[library]
cells = ["driver_core"]
schematic = "analog/{cell}.sp"

[[cell]]
name = "driver_core"
layout = "build/layout/driver_core.gds"

[[bench]]
name = "core_loop"
deck = "benches/core_loop.sp"
post = "python3 -m measure.stability"
