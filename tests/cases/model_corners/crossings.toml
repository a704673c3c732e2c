# ------------------------------------------------------------------------------
# crossings.toml    Two corners and a bench, for the wake configuration
# ------------------------------------------------------------------------------

include = "signoff/kazbandi.toml"

[[corner]]
name    = "ff_rc_high"
process = "ff"
vdd     = 1.98
temp    = -20
res     = "high"
cap     = "high"

# a comment between corners
[[corner]]
name    = "tt_hot"
process = "tt"
vdd     = 1.80
temp    = 85

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"
