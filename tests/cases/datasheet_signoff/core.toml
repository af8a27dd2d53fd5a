# ----------------------------------------------------------------------------
# core.toml   datasheet test input, drawn core configuration
# ----------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

[library]
cells      = ["ncore"]
layout     = "build/layout/{cell}.gds"
schematic  = "circuit/{cell}.sp"
parasitics = "c"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 55
unit   = "dB"
about  = "test core gain"
