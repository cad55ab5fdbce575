kind = "analog"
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
name = "pm_integrator"
figure = "int_ac.pm_deg"
min = 55
unit = "deg"
at = {vramp = [0.5, 1.3]}
about = "Integrator phase margin"
