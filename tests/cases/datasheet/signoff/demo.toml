# Configuration of the characteristics table tests

include = "signoff/demo.limits.toml"

[[spec]]
name   = "threshold"
figure = "converter.msb_threshold_mv"
min    = -5
max    = 5
unit   = "mV"
about  = "15/16 transition"

[[spec]]
name    = "noise"
figure  = "noise.noise_lsb"
max     = 0.05
unit    = "LSB"
about   = "Output noise"
stretch = true
