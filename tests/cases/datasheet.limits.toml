# ============================================================================
# datasheet.limits.toml   Rows and corners for the datasheet tests
# ============================================================================

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.08
temp    = -20

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.32
temp    = 85

[[spec]]
name   = "tuning_low"
figure = "tuning.f_low_mhz"
max    = 395
unit   = "MHz"
about  = "frequency at Vtune 0.2 V"

[[spec]]
name      = "phase_error"
figure    = "startup.phase_error_deg"
min       = -4
max       = 4
unit      = "deg"
samples   = 20
statistic = "3sigma"
corners   = ["typical"]
reason    = "set at the typical corner"
about     = "lag of Q behind I less 90 degrees"

[[spec]]
name    = "powerdown_current"
figure  = "powerdown.idd_na"
max     = 500
unit    = "nA"
corners = ["fast_hot"]
reason  = "set at the fast corner"
about   = "all supply pins with enable low"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["typical"]
reason  = "the bench runs once in Icarus"
about   = "failed checks of the logic bench"
