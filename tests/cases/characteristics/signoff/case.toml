# ==============================================================================
# case.toml  configuration of the characteristics test case
# ==============================================================================

include = "signoff/case.limits.toml"

[library]
cells = ["rect", "core"]

[[bench]]
name = "rectdeck"
deck = "benches/rect.sp"

[[bench]]
name = "coredeck"
deck = "benches/core.sp"

[[bench]]
name    = "trimcommand"
command = "tclsh benches/trim.tcl"
cell    = ["core", "lsw"]

[[spec]]
name    = "efficiency"
about   = "Efficiency [stretch], with # in its text"
figure  = "rectdeck.pce_pct"
min     = 18
unit    = "%"
stretch = true
at      = {vhold = [1.1, 1.2]}
