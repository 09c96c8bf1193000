# demo_stage.toml: made-up analog configuration for the datasheet tests

include = "signoff/demo_stage.limits.toml"

[library]
cells     = ["demo_stage"]
schematic = "spice/{cell}.spice"
layout    = "build/layout/{cell}.gds"

[[bench]]
name = "sp"
deck = "bench/sp.spice"
