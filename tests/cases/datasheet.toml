# ============================================================================
# datasheet.toml   Configuration for the datasheet tests
# ============================================================================

include = "tests/cases/datasheet.limits.toml"

[[cell]]
name      = "qvco_core"
schematic = "cells/qvco_core.spice"
extracted = "build/extracted/qvco_core_merged.spice"

[[cell]]
name      = "squarer"
schematic = "cells/squarer.spice"

[[bench]]
name    = "tuning"
command = "python3 -m benches.tuning"
cell    = ["qvco_core", "squarer"]

[[bench]]
name    = "startup"
command = "python3 -m benches.startup"
cell    = ["qvco_core", "squarer"]

[[bench]]
name    = "powerdown"
command = "python3 -m benches.powerdown"
cell    = ["qvco_core", "squarer"]

[[spec]]
name   = "oxide_stress_ends"
figure = "tuning.stress_max_v"
max    = 1.5
unit   = "V"
about  = "largest device voltage at vtune 0.2 and 1.0 V"
