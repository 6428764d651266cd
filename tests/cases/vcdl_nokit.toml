# a delay line specification for a kit that is not on this machine

[block]
name = "vcdl"
kit = "nokit"

[supply]
vdd = 1.2

[frame]
period = "20n"
taps = 8

[corners]
process = ["tt", "ss", "ff"]
temperatures = [-40, 85]
nominal = 27
passives = { tt = "nom", ss = "high", ff = "low" }

[line]
steep_max = 8.0
margin = 0.15

[mismatch]
leg_sigma = 0.008
pullup_sigma = 0.01

[refine]
evaluations = 8
seed = 7
