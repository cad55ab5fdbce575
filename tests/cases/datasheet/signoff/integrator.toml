include = "signoff/integrator.limits.toml"

[[bench]]
name = "int_ac"
deck = "benches/int_ac.sp"
