include = "signoff/gabramp.limits.toml"

[library]
cells = ["core", "amp"]

[[cell]]
name = "core"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "ramp"
command = "python3 scripts/ramp.py"
cell = ["core", "amp"]

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "err_noise"
deck = "benches/err_noise.sp"

[[bench]]
name = "mismatch"
command = "python3 scripts/mismatch.py"
cell = ["amp"]

[[spec]]
name = "slope"
figure = "ramp.slope_error_pct"
min = -0.1
max = 0.1
unit = "%"
about = "Slope error"

[[spec]]
name = "sampled_noise"
figure = "err_noise.sampled_noise_uv"
max = 250
unit = "uV"
about = "Sampled noise of the loop"
