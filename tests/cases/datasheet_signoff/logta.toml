# ----------------------------------------------------------------------------
# logta.toml   datasheet test input, amplifier configuration
# ----------------------------------------------------------------------------
include = ["tests/cases/datasheet_signoff/logta.limits.toml"]

[library]
cells     = ["ncore", "cmp"]
schematic = "circuit/{cell}.sp"

[[cell]]
name       = "ncore"
layout     = "build/layout/{cell}.gds"
parasitics = "c"
bench      = "ac"
reason     = "test"

[[cell]]
name   = "cmp"
bench  = "trip"
reason = "test"

[[fault]]
patch = "tests/cases/datasheet_fault.patch"
build = "true"
fails = "spec:gain"

[[spec]]
name   = "handover_cm"
figure = "function.handover_cm_mv"
max    = 10
unit   = "mV"
about  = "test hand-over"

[[spec]]
name   = "hysteresis"
figure = "trip.hysteresis_mv"
min    = 10
max    = 16
unit   = "mV"
about  = "test hysteresis"

[[spec]]
name      = "cmfb_target_mismatch"
figure    = "match.difference_a_mv"
min       = -20
max       = 20
unit      = "mV"
samples   = 30
statistic = "3sigma"
about     = "test target mismatch"

[[spec]]
name   = "feedback_phase_margin"
figure = "step.loop_pm_deg"
min    = 60
unit   = "deg"
about  = "test feedback phase margin"
