[[bench]]
name = "steady10
