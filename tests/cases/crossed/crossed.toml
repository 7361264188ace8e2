# ----------------------------------------------------------------------------
# crossed.toml : two corners for the summary tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "tapsel_ron"
deck = "benches/tapsel_ron.sp"

[[spec]]
name   = "phase_margin"
about  = "Amplifier phase margin as a follower into 2 pF"
figure = "loop.phase_margin_deg"
min    = 55
unit   = "deg"
