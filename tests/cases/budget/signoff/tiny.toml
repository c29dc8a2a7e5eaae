# Sign-off of the tiny budget case
include = "signoff/tiny.limits.toml"
name = "tiny"

[[bench]]
name = "ramp"
deck = "benches/tiny/ramp.sp"

[[bench]]
name = "hold"
command = "python3 -m tiny.hold --window 2 benches/tiny/hold.sp"
cell = "sw"
