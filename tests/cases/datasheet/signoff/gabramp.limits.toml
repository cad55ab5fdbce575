# small locked rows for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20

[[spec]]
name = "end_error"
figure = "ramp.end_error_mv"
max = 2.0
unit = "mV"
about = "End error |V_end - VL|"

[[spec]]
name = "inl"
figure = "ramp.inl_lsb"
max = 1.0
unit = "LSB"
about = "INL"

[[spec]]
name = "idd"
figure = "ramp.idd_ma"
max = 1.2
unit = "mA"
corners = ["tt"]
about = "Supply current"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
max = 150
unit = "uVrms"
corners = ["tt"]
about = "Ramp noise"

[[spec]]
name = "lock"
figure = "lock.lock_periods"
max = 12
unit = "periods"
at = {f0_start_pct = [-25, 25]}
about = "Periods to lock"

[[spec]]
name = "end_error_mismatch"
figure = "mismatch.end_signed_mv"
min = -2.0
max = 2.0
unit = "mV"
samples = 30
statistic = "3sigma"
about = "End error under mismatch"
