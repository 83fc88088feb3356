[library]
cells = ["osc_core", "cml_buffer"]

[[cell]]
name   = "osc_core"
layout = "build/layout/osc_core.gds"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = -40
cap     = "wcs"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = 85
cap     = "bcs"

[[spec]]
name   = "step_max"
figure = "ac.max_step_mhz"
max    = 7.0
unit   = "MHz"

[[spec]]
name    = "step_max_mismatch"
figure  = "ac.max_step_mhz"
max     = 7.0
unit    = "MHz"
samples = 10

[[spec]]
name    = "monotonic_mismatch"
figure  = "ac.min_step_mhz"
min     = 0.05
unit    = "MHz"
samples = 10
