# demo.toml: made-up models configuration for the datasheet tests

include = "signoff/demo.limits.toml"

[library]
cells     = ["demo_stage", "demo_bias"]
schematic = "spice/{cell}.spice"

[[cell]]
name   = "demo_stage"
layout = "build/layout/demo_stage.gds"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "sp"
deck = "bench/sp.spice"
post = "tclsh tcl/post_sp.tcl"

[[bench]]
name = "model"
command = "tclsh tcl/model_bench.tcl"
cell = [
    "demo_stage",   # drawn
    "demo_bias",
]

[[fault]]
patch = "tests/faults/demo_open_bypass.patch"
build = "make layout"
fails = "spec:gain"
