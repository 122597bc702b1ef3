# Limits of the characteristics table tests (tests/test_datasheet_characteristics.py)

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = -40

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = 85

[[spec]]
name   = "error"
figure = "column.code_error_lsb"
max    = 1.0
unit   = "LSB"
about  = "Largest |code + 0.5 - p(k)|"

[[spec]]
name   = "gain"
figure = "ota_ac.dc_gain_db"
min    = 60
unit   = "dB"
about  = "OTA DC gain"

[[spec]]
name      = "offset"
figure    = "offset.offset_lsb"
max       = 0.2
unit      = "LSB"
about     = "Offset sigma"
samples   = 40
statistic = "sigma"
corners   = ["ss", "ff"]
reason    = "extreme corners"

[[spec]]
name   = "agreement"
figure = "model.code_diff_lsb"
max    = 1
unit   = "LSB"
about  = "Model-to-transistor code difference"
