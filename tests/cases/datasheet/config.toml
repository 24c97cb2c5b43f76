include = "limits.toml"

[[bench]]
name = "vout"
deck = "benches/vout.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
