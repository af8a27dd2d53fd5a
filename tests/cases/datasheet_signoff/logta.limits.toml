# ----------------------------------------------------------------------------
# logta.limits.toml   datasheet test input, corners and limit rows
# ----------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.89
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 55
unit   = "dB"
about  = "test gain"
at     = {lp = [1, 0]}

[[spec]]
name   = "settling"
figure = "step.settle_ns"
max    = 400
unit   = "ns"
about  = "test settling"

[[spec]]
name    = "power"
figure  = "power.power_mw"
max     = 0.36
unit    = "mW"
about   = "test power"
corners = ["tt"]
reason  = "test"

[[spec]]
name    = "power_full"
figure  = "power.power_full_mw"
stretch = true
unit    = "mW"
about   = "test power with LP low"
corners = ["tt"]
reason  = "test"

[[spec]]
name    = "noise"
figure  = "noise.noise_uvrms"
max     = 150
unit    = "uVrms"
stretch = true
about   = "test noise"
corners = ["tt"]
reason  = "test"

[[spec]]
name   = "model_ugf"
figure = "model.ugf_error_pct"
max    = 15
unit   = "%"
about  = "test model"
