include = "absent.limits.toml"

[[bench]]
name = "column"
deck = "benches/column.sp"
