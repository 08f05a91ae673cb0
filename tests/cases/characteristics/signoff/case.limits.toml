# ==============================================================================
# case.limits.toml  limits of the characteristics test case
# ==============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[spec]]
name   = "current"   # lower limit, worst last in the file
about  = "Current into the rail"
figure = "rectdeck.idc_ua"
min    = 13.0
unit   = "uA"

[[spec]]
name   = "current_first"
about  = "Current into the rail, worst first"
figure = "rectdeck.idc2_ua"
min    = 13.0
unit   = "uA"

[[spec]]
name   = "ripple"
about  = "Ripple, worst last"
figure = "coredeck.vpp_mv"
max    = 15
unit   = "mV"

[[spec]]
name   = "ripple_first"
about  = "Ripple, worst first"
figure = "trimcommand.vpp_mv"
max    = 15
unit   = "mV"

[[spec]]
name   = "agreement"
about  = "Model against transistors"
figure = "model.error_pct"
max    = 5
unit   = "%"

[[spec]]
name    = "threshold"
about   = "Threshold, both limits"
figure  = "trimcommand.vrise_v"
min     = 1.07
max     = 1.13
unit    = "V"
samples = 2
corners = ["tt", "ss_cold"]
