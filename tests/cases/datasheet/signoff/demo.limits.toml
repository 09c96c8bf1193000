# demo.limits.toml: made-up rows for the datasheet tests

include = "signoff/demo.corners.toml"

kind = "models"
kit  = "sky130"

[[spec]]
name   = "gain"
figure = "sp.gain_db"
min    = 10.0
unit   = "dB"
about  = "Gain at 4 GHz"

[[spec]]
name   = "nf"
figure = "sp.nf_db"
max    = 5.0
unit   = "dB"
about  = "Noise figure, 3.1 to 5 GHz"

[[spec]]
name    = "power"
figure  = "startup.power_mw"
max     = 24.0
unit    = "mW"
about   = "Supply power at typical"
corners = ["tt"]
reason  = "stated at the typical corner only"

[[spec]]
name    = "gain_mismatch"
figure  = "sp.gain_db"
min     = 10.0
unit    = "dB"
about   = "Gain at 4 GHz, 3 mismatch samples"
samples = 3

[[spec]]
name    = "nf_stretch"
figure  = "sp.nf_db"
max     = 4.0
unit    = "dB"
stretch = true
