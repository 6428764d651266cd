# Tunable carrier-less UWB impulse generator, sizing inputs

[block]
name = "pulsegen"
kit = "sky130"

[supply]
vdd = 1.2
shift = 0.05

[clock]
frequency = "10M"

[load]
resistance = 50
capacitance = "1p"

[corners]
process = ["tt", "ss", "ff"]
temperatures = [-40, 27, 85]

[width]
narrowest_max = "0.5n"
widest_min = "1.2n"
narrowest_budget = "0.45n"
widest_budget = "1.35n"
trim_target = "0.8n"
trim_min = "0.72n"
trim_max = "0.88n"
trim_step_max = "0.12n"

[peak]
min = 0.25

[current]
average_max = "0.6m"
