# demo_stage.limits.toml: made-up row of the drawn stage for the datasheet tests

include = "signoff/demo.corners.toml"

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "gain"
figure = "sp.gain_db"
min    = 10.0
unit   = "dB"
about  = "Gain at 4 GHz with the stage drawn and extracted"
