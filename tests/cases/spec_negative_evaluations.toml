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

# ss pairs with high resistors and capacitors and ff with low ones, as at sign-off; the
# crossing pairs run at the extreme temperatures only
[corners]
process = ["tt", "ss", "ff"]
temperatures = [-40, 27, 85]
passives = { tt = "nom", ss = "high", ff = "low" }
crossing = { ss = "low", ff = "high" }

[width]
narrowest_max = "0.5n"
widest_min = "1.2n"
widest_budget = "1.35n"
trim_target = "0.8n"
trim_min = "0.72n"
trim_max = "0.88n"
trim_step_max = "0.1n"
trim_window_low = "0.85n"
trim_window_high = "0.75n"
narrowest_margin = "0.03n"

# planned width mismatch, one sigma
[mismatch]
sigma_narrowest = "0.03n"
sigma_trim = "0.04n"

[peak]
min = 0.25

[current]
average_max = "0.6m"

# unit leg shared by the bias diode, the reference and the delay cell
[design]
unit_w = 1.0
unit_l = 4.0
unit_current = "2u"
diode_units = 10
trim_code = 7
vctrl_trim = 0.0
shift_budget = 0.5

# the follower's peak at the narrowest setting, with room for the width's mismatch
[driver]
peak_aim = 0.30
follower_finger = 5.0

# tau = R_load (Cs + C_load); the hold resistor is this many times the load resistor
[shaper]
tau = "100p"
hold_ratio = 200

[refine]
evaluations = -1
seed = 7
