[[bench]]
name = "steady10"
deck = "benches/steady10.sp"

[[bench]]
name = "rising"
deck = "benches/rising.sp"
