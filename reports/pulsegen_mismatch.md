# pulsegen width mismatch by device group

The impulse width is W = tB - tA. The reference (`pulsegen_ref`) sets tB, the delay from the clock's
rising edge to node B rising, and the delay cell (`pulsegen_delay`) sets tA, the delay to node A
falling. Both take their bias from `pulsegen_bias`, and `pulsegen_nor` makes the impulse on node c.
A threshold mismatch anywhere in these four cells moves W, and this report ranks the transistor
groups by how much of the spread each one causes.

## Method

The bench is the schematic clock split of `imatun.pair` with the layout's wiring estimate, run in
periodic steady state (4 whole clock periods from the operating point, the next one measured). One
run holds the chain without any shift and sets the reference widths. Every other run raises |Vth| of
one device of one group by the kit's one sigma (delvto up for an nfet, down for a pfet), added in the
control block to the delvto that the corner already gives the device. The group's share is |dW| times
sqrt(n) for its n identical devices, because their draws are independent, and dtA and dtB in the
tables are scaled the same way and keep their signs. The bias cell moves both tA and tB, and its dW
holds the difference. Each chain has an ngspice run of its own. In a deck of several chains every
chain's edges set the time step of all of them, and a chain then costs more than a run of its own.

The sum of the shares in quadrature is the predicted sigma_W. It is set beside the sigma of W over
fixed seeds of the kit's own mismatch model (MC_MM_SWITCH = 1), one chain per seed, at the same
setting and corner. The sigma is the sample sigma (n - 1), and the two must agree within 25 %.

The decks load the kit's continuous models (`libs.tech/combined`). Their only mismatch term for these
devices is on delvto, sw_mm_vth0 / sqrt(l w mult) with l and w in um, one slope for every size of a
device type. The micro-binned models in `libs.ref` also draw toxe, voff and nfactor, but they are not
loaded, and most of our sizes fall in none of their bins. So the sweep and the Monte Carlo vary the
same parameter, and what is left between them is the sweep's linear, one-device-at-a-time estimate.

## narrowest at tt

Made by `imatun mismatch pulsegen --setting narrowest --corner tt` at commit 3ce2c58.
The setting is code 0 with vctrl at 0 V, at tt 27 C. Without a shift W is
286.0 ps, tA 3898.8 ps and tB 4209.1 ps. The kit's slopes are 5.456 mV um (nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | count | one sigma (mV) | dtA (ps) | dtB (ps) | share (ps) |
|---|---|---|---|---|---|---|
| delay sense_load | pfet 10/4 | 2 | 1.72 | +8.75 | -0.15 | 12.41 |
| ref legs | nfet 1/4 | 26 | 2.73 | +0.17 | +9.64 | 11.52 |
| ref sense | nfet 2.85/2 | 1 | 2.29 | +0.01 | -9.68 | 11.38 |
| delay base | nfet 1/4 | 28 | 2.73 | +8.41 | +0.00 | 11.21 |
| delay sense | nfet 2.85/2 | 1 | 2.29 | -8.67 | +0.19 | 10.39 |
| ref sense_load | pfet 10/4 | 2 | 1.72 | +0.06 | +9.17 | 10.36 |
| delay inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +6.67 | +0.01 | 9.04 |
| ref inv2_n | nfet 3.52/0.15 | 2 | 7.51 | -0.00 | +6.66 | 7.66 |
| ref keeper | pfet 3.25/0.7 | 4 | 7.22 | +0.44 | -2.87 | 7.31 |
| delay switch | nfet 3.41/0.6 | 2 | 3.81 | +4.60 | +0.03 | 5.96 |
| ref buffer1_n | nfet 3.81/0.15 | 10 | 7.22 | +1.05 | -0.74 | 5.64 |
| ref switch | nfet 3.41/0.6 | 2 | 3.81 | +0.11 | +4.86 | 5.55 |
| ref inv2_p | pfet 3.35/0.35 | 2 | 10.06 | +0.02 | -4.00 | 4.84 |
| delay inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -3.59 | +0.30 | 4.66 |
| delay keeper | pfet 3.25/0.7 | 4 | 7.22 | -1.90 | +0.42 | 4.11 |
| bias share | pfet 8/0.5 | 1 | 5.45 | +55.70 | +59.06 | 3.94 |
| ref buffer1_p | pfet 3.92/0.35 | 37 | 9.30 | +1.25 | -0.13 | 3.83 |
| ref clamp | nfet 3.82/0.6 | 4 | 3.60 | -0.10 | -2.87 | 3.61 |
| delay clamp | nfet 3.82/0.6 | 4 | 3.60 | -2.86 | +0.06 | 3.40 |
| bias drive | pfet 8/0.5 | 1 | 5.45 | -57.50 | -59.72 | 2.50 |
| ref inv3_p | pfet 3.04/0.35 | 2 | 10.56 | +0.00 | +1.01 | 1.32 |
| nor nb | nfet 2.68/0.35 | 2 | 5.63 | -0.00 | -0.01 | 1.10 |
| ref pullup | pfet 2/0.35 | 1 | 13.02 | -0.04 | -0.57 | 1.06 |
| bias copy | nfet 1/4 | 10 | 2.73 | +10.62 | +10.91 | 1.03 |
| nor pa | pfet 3.89/0.35 | 4 | 9.33 | -0.30 | -0.00 | 1.00 |
| ref inv4_n | nfet 3.22/0.15 | 3 | 7.85 | +0.00 | +0.62 | 0.81 |
| delay pullup | pfet 2/0.35 | 1 | 13.02 | -0.67 | +0.14 | 0.66 |
| bias compare | nfet 1/4 | 2 | 2.73 | -3.67 | -3.60 | 0.53 |
| ref buffer2_n | nfet 3.82/0.15 | 7 | 7.21 | -0.18 | +0.11 | 0.42 |
| bias pdiode | pfet 10/4 | 2 | 1.72 | -8.33 | -8.47 | 0.41 |
| nor pb | pfet 3.89/0.35 | 4 | 9.33 | -0.02 | -0.03 | 0.39 |
| ref buffer2_p | pfet 3.91/0.35 | 26 | 9.31 | -0.14 | -0.43 | 0.38 |
| bias mirror | pfet 2/1 | 1 | 7.70 | -12.07 | -12.30 | 0.31 |
| ref load | nfet 4/5.5 | 1 | 1.16 | -0.00 | -0.21 | 0.27 |
| nor na | nfet 2.68/0.35 | 2 | 5.63 | -0.04 | +0.01 | 0.27 |
| delay load | nfet 4/5.5 | 1 | 1.16 | -0.19 | +0.01 | 0.25 |
| ref inv5_p | pfet 3.83/0.35 | 7 | 9.41 | -0.00 | +0.09 | 0.21 |
| bias diode | nfet 1/4 | 10 | 2.73 | -21.89 | -23.08 | 0.19 |
| bias compare_load | pfet 2/1 | 1 | 7.70 | +11.71 | +12.32 | 0.18 |
| ref inv4_p | pfet 0.6/0.35 | 1 | 23.76 | +0.01 | -0.13 | 0.17 |
| ref inv3_n | nfet 0.42/0.15 | 1 | 21.74 | +0.00 | -0.08 | 0.11 |
| bias reference | nfet 1/4 | 2 | 2.73 | +3.87 | +4.16 | 0.08 |
| delay trim3_unit | nfet 1/4 | 8 | 2.73 | +0.16 | +0.15 | 0.03 |
| delay trim2_unit | nfet 1/4 | 4 | 2.73 | +0.11 | +0.10 | 0.02 |
| delay trim1_unit | nfet 1/4 | 2 | 2.73 | +0.08 | +0.07 | 0.01 |
| delay trim0_unit | nfet 1/4 | 1 | 2.73 | +0.06 | +0.05 | 0.01 |
| ref inv5_n | nfet 2.24/0.15 | 2 | 9.41 | +0.00 | -0.01 | 0.01 |
| ref dummy_unit | nfet 1/4 | 15 | 2.73 | +0.19 | +0.20 | 0.00 |
| delay decap | nfet 5/8.6 | 4 | 0.83 | +0.00 | +0.00 | 0.00 |
| bias hold | pfet 10/10 | 3 | 1.09 | +0.00 | -0.00 | 0.00 |
| bias decap | nfet 5/5 | 4 | 1.09 | +0.00 | +0.00 | 0.00 |
| bias pdecap | pfet 5/5 | 2 | 2.18 | +0.01 | +0.01 | 0.00 |
| delay trim3_switch | nfet 1/0.15 | 8 | 14.09 | -0.00 | -0.00 | 0.00 |
| delay trim2_switch | nfet 1/0.15 | 4 | 14.09 | -0.00 | -0.00 | 0.00 |
| delay trim1_switch | nfet 1/0.15 | 2 | 14.09 | -0.00 | -0.00 | 0.00 |
| delay trim0_switch | nfet 1/0.15 | 1 | 14.09 | -0.00 | -0.00 | 0.00 |
| delay vctrl | nfet 0.95/0.5 | 1 | 7.92 | +0.00 | -0.00 | 0.00 |
| ref dummy_switch | nfet 1/0.15 | 15 | 14.09 | -0.00 | +0.00 | 0.00 |

| predicted sigma_W (ps) | Monte Carlo sigma_W (ps) | seeds | Monte Carlo mean W (ps) | ratio | within 25 % |
|---|---|---|---|---|---|
| 34.4 | 37.5 | 24 (1 to 24) | 292.2 | 0.915 | yes |

The 83 ngspice runs (58 groups, one reference, 24 seeds) took 78 s on 8 workers and 598 s of CPU. The largest settle of a shifted run was 0.0702 %.

## narrowest at ss_hot

Made by `imatun mismatch pulsegen --setting narrowest --corner ss_hot` at commit 3ce2c58.
The setting is code 0 with vctrl at 0 V, at ss 85 C, R and C high. Without a shift W is
336.3 ps, tA 4476.6 ps and tB 4834.6 ps. The kit's slopes are 5.456 mV um (nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | count | one sigma (mV) | dtA (ps) | dtB (ps) | share (ps) |
|---|---|---|---|---|---|---|
| delay sense_load | pfet 10/4 | 2 | 1.72 | +10.37 | -0.26 | 13.47 |
| delay sense | nfet 2.85/2 | 1 | 2.29 | -10.37 | +0.13 | 13.25 |
| ref sense | nfet 2.85/2 | 1 | 2.29 | -0.00 | -11.03 | 12.85 |
| ref sense_load | pfet 10/4 | 2 | 1.72 | +0.07 | +10.83 | 12.70 |
| ref legs | nfet 1/4 | 26 | 2.73 | +0.15 | +9.85 | 12.06 |
| delay base | nfet 1/4 | 28 | 2.73 | +8.93 | -0.26 | 11.96 |
| delay inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +7.94 | -0.09 | 9.78 |
| ref inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +0.01 | +7.78 | 9.09 |
| delay switch | nfet 3.41/0.6 | 2 | 3.81 | +6.14 | +0.11 | 7.64 |
| ref switch | nfet 3.41/0.6 | 2 | 3.81 | +0.12 | +6.30 | 7.30 |
| delay inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -4.24 | +0.05 | 5.79 |
| ref inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -0.07 | -4.76 | 5.67 |
| delay clamp | nfet 3.82/0.6 | 4 | 3.60 | -3.82 | -0.06 | 5.10 |
| ref clamp | nfet 3.82/0.6 | 4 | 3.60 | -0.28 | -4.19 | 4.66 |
| delay keeper | pfet 3.25/0.7 | 4 | 7.22 | -2.67 | +0.05 | 3.75 |
| bias share | pfet 8/0.5 | 1 | 5.45 | +61.77 | +65.04 | 3.46 |
| ref keeper | pfet 3.25/0.7 | 4 | 7.22 | +0.11 | -3.05 | 3.27 |
| bias diode | nfet 1/4 | 10 | 2.73 | -24.16 | -24.94 | 2.30 |
| bias drive | pfet 8/0.5 | 1 | 5.45 | -63.74 | -66.54 | 1.94 |
| ref dummy_unit | nfet 1/4 | 15 | 2.73 | +0.23 | +0.69 | 1.79 |
| ref inv3_p | pfet 3.04/0.35 | 2 | 10.56 | +0.01 | +1.34 | 1.60 |
| delay trim3_unit | nfet 1/4 | 8 | 2.73 | +0.17 | +0.52 | 1.33 |
| nor pa | pfet 3.89/0.35 | 4 | 9.33 | -0.33 | +0.00 | 1.28 |
| nor nb | nfet 2.68/0.35 | 2 | 5.63 | +0.01 | -0.01 | 1.22 |
| bias copy | nfet 1/4 | 10 | 2.73 | +11.58 | +11.88 | 1.22 |
| ref buffer2_n | nfet 3.82/0.15 | 7 | 7.21 | +0.28 | -0.36 | 1.10 |
| bias pdiode | pfet 10/4 | 2 | 1.72 | -10.23 | -10.14 | 1.08 |
| delay pullup | pfet 2/0.35 | 1 | 13.02 | -0.70 | +0.05 | 1.00 |
| delay trim2_unit | nfet 1/4 | 4 | 2.73 | +0.12 | +0.37 | 0.94 |
| ref inv4_n | nfet 3.22/0.15 | 3 | 7.85 | -0.01 | +0.77 | 0.86 |
| nor na | nfet 2.68/0.35 | 2 | 5.63 | -0.06 | +0.04 | 0.72 |
| delay trim1_unit | nfet 1/4 | 2 | 2.73 | +0.08 | +0.26 | 0.67 |
| ref pullup | pfet 2/0.35 | 1 | 13.02 | -0.00 | -0.74 | 0.60 |
| nor pb | pfet 3.89/0.35 | 4 | 9.33 | -0.02 | -0.08 | 0.57 |
| bias compare_load | pfet 2/1 | 1 | 7.70 | +14.37 | +14.63 | 0.48 |
| delay trim0_unit | nfet 1/4 | 1 | 2.73 | +0.06 | +0.18 | 0.48 |
| bias compare | nfet 1/4 | 2 | 2.73 | -4.10 | -4.61 | 0.30 |
| delay load | nfet 4/5.5 | 1 | 1.16 | -0.25 | +0.07 | 0.29 |
| ref inv4_p | pfet 0.6/0.35 | 1 | 23.76 | -0.08 | -0.22 | 0.16 |
| ref buffer1_p | pfet 3.92/0.35 | 37 | 9.30 | -0.16 | -0.51 | 0.16 |
| ref buffer1_n | nfet 3.81/0.15 | 10 | 7.22 | +0.14 | +0.15 | 0.13 |
| bias mirror | pfet 2/1 | 1 | 7.70 | -15.13 | -15.39 | 0.13 |
| ref inv5_p | pfet 3.83/0.35 | 7 | 9.41 | -0.01 | +0.11 | 0.12 |
| bias reference | nfet 1/4 | 2 | 2.73 | +4.36 | +4.66 | 0.10 |
| ref buffer2_p | pfet 3.91/0.35 | 26 | 9.31 | -0.11 | -0.41 | 0.09 |
| ref inv3_n | nfet 0.42/0.15 | 1 | 21.74 | +0.01 | -0.05 | 0.06 |
| bias hold | pfet 10/10 | 3 | 1.09 | +0.02 | +0.01 | 0.03 |
| ref inv5_n | nfet 2.24/0.15 | 2 | 9.41 | +0.01 | -0.01 | 0.03 |
| ref load | nfet 4/5.5 | 1 | 1.16 | -0.01 | -0.27 | 0.03 |
| delay decap | nfet 5/8.6 | 4 | 0.83 | -0.00 | +0.00 | 0.01 |
| bias decap | nfet 5/5 | 4 | 1.09 | -0.00 | -0.00 | 0.00 |
| bias pdecap | pfet 5/5 | 2 | 2.18 | +0.00 | +0.00 | 0.00 |
| ref dummy_switch | nfet 1/0.15 | 15 | 14.09 | -0.00 | +0.00 | 0.00 |
| delay vctrl | nfet 0.95/0.5 | 1 | 7.92 | +0.00 | -0.00 | 0.00 |
| delay trim3_switch | nfet 1/0.15 | 8 | 14.09 | -0.00 | +0.00 | 0.00 |
| delay trim1_switch | nfet 1/0.15 | 2 | 14.09 | -0.00 | +0.00 | 0.00 |
| delay trim2_switch | nfet 1/0.15 | 4 | 14.09 | -0.00 | +0.00 | 0.00 |
| delay trim0_switch | nfet 1/0.15 | 1 | 14.09 | -0.00 | +0.00 | 0.00 |

| predicted sigma_W (ps) | Monte Carlo sigma_W (ps) | seeds | Monte Carlo mean W (ps) | ratio | within 25 % |
|---|---|---|---|---|---|
| 38.0 | 43.8 | 24 (1 to 24) | 343.3 | 0.866 | yes |

The 83 ngspice runs (58 groups, one reference, 24 seeds) took 69 s on 8 workers and 519 s of CPU. The largest settle of a shifted run was 0.1440 %.

## narrowest at ff_cold

Made by `imatun mismatch pulsegen --setting narrowest --corner ff_cold` at commit 3ce2c58.
The setting is code 0 with vctrl at 0 V, at ff -40 C, R and C low. Without a shift W is
236.4 ps, tA 3330.6 ps and tB 3598.3 ps. The kit's slopes are 5.456 mV um (nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | count | one sigma (mV) | dtA (ps) | dtB (ps) | share (ps) |
|---|---|---|---|---|---|---|
| ref legs | nfet 1/4 | 26 | 2.73 | +0.08 | +9.17 | 10.17 |
| delay base | nfet 1/4 | 28 | 2.73 | +8.20 | -0.09 | 9.84 |
| delay sense_load | pfet 10/4 | 2 | 1.72 | +7.40 | -0.14 | 9.61 |
| ref sense | nfet 2.85/2 | 1 | 2.29 | +0.01 | -8.17 | 9.40 |
| ref sense_load | pfet 10/4 | 2 | 1.72 | +0.04 | +7.47 | 8.42 |
| delay sense | nfet 2.85/2 | 1 | 2.29 | -7.49 | -0.13 | 8.29 |
| delay inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +5.81 | +0.17 | 6.88 |
| ref inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +0.02 | +5.51 | 6.20 |
| bias share | pfet 8/0.5 | 1 | 5.45 | +53.15 | +56.00 | 4.39 |
| delay switch | nfet 3.41/0.6 | 2 | 3.81 | +3.68 | +0.06 | 4.36 |
| ref switch | nfet 3.41/0.6 | 2 | 3.81 | +0.08 | +3.73 | 4.07 |
| ref inv2_p | pfet 3.35/0.35 | 2 | 10.06 | +0.04 | -3.46 | 3.95 |
| delay inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -3.13 | -0.00 | 3.83 |
| ref clamp | nfet 3.82/0.6 | 4 | 3.60 | -0.09 | -2.24 | 2.39 |
| delay clamp | nfet 3.82/0.6 | 4 | 3.60 | -2.15 | -0.13 | 2.36 |
| ref keeper | pfet 3.25/0.7 | 4 | 7.22 | +0.00 | -2.07 | 2.31 |
| delay keeper | pfet 3.25/0.7 | 4 | 7.22 | -1.96 | -0.02 | 2.26 |
| bias drive | pfet 8/0.5 | 1 | 5.45 | -53.43 | -56.81 | 2.22 |
| bias diode | nfet 1/4 | 10 | 2.73 | -21.18 | -22.40 | 1.11 |
| ref inv3_p | pfet 3.04/0.35 | 2 | 10.56 | -0.00 | +0.91 | 1.02 |
| bias compare_load | pfet 2/1 | 1 | 7.70 | +9.48 | +9.82 | 0.96 |
| nor nb | nfet 2.68/0.35 | 2 | 5.63 | +0.00 | -0.01 | 0.79 |
| bias copy | nfet 1/4 | 10 | 2.73 | +10.36 | +10.73 | 0.76 |
| nor pa | pfet 3.89/0.35 | 4 | 9.33 | -0.26 | +0.02 | 0.73 |
| ref pullup | pfet 2/0.35 | 1 | 13.02 | +0.03 | -0.56 | 0.67 |
| delay pullup | pfet 2/0.35 | 1 | 13.02 | -0.51 | +0.03 | 0.63 |
| ref inv4_n | nfet 3.22/0.15 | 3 | 7.85 | -0.02 | +0.48 | 0.55 |
| bias mirror | pfet 2/1 | 1 | 7.70 | -9.65 | -10.20 | 0.46 |
| nor pb | pfet 3.89/0.35 | 4 | 9.33 | -0.02 | -0.03 | 0.29 |
| bias reference | nfet 1/4 | 2 | 2.73 | +3.40 | +3.50 | 0.18 |
| bias pdiode | pfet 10/4 | 2 | 1.72 | -7.04 | -7.06 | 0.16 |
| ref load | nfet 4/5.5 | 1 | 1.16 | -0.01 | -0.14 | 0.15 |
| nor na | nfet 2.68/0.35 | 2 | 5.63 | -0.04 | -0.01 | 0.15 |
| delay load | nfet 4/5.5 | 1 | 1.16 | -0.12 | +0.00 | 0.14 |
| ref inv4_p | pfet 0.6/0.35 | 1 | 23.76 | +0.00 | -0.12 | 0.13 |
| bias compare | nfet 1/4 | 2 | 2.73 | -3.22 | -3.46 | 0.12 |
| ref buffer1_p | pfet 3.92/0.35 | 37 | 9.30 | +1.16 | +1.12 | 0.11 |
| ref inv3_n | nfet 0.42/0.15 | 1 | 21.74 | +0.02 | -0.07 | 0.10 |
| ref inv5_p | pfet 3.83/0.35 | 7 | 9.41 | +0.03 | +0.09 | 0.08 |
| ref buffer1_n | nfet 3.81/0.15 | 10 | 7.22 | +0.02 | -0.02 | 0.08 |
| ref buffer2_p | pfet 3.91/0.35 | 26 | 9.31 | -0.33 | -0.38 | 0.05 |
| ref inv5_n | nfet 2.24/0.15 | 2 | 9.41 | -0.01 | -0.02 | 0.01 |
| delay trim3_unit | nfet 1/4 | 8 | 2.73 | +0.09 | +0.09 | 0.01 |
| delay trim2_unit | nfet 1/4 | 4 | 2.73 | +0.07 | +0.07 | 0.01 |
| delay trim1_unit | nfet 1/4 | 2 | 2.73 | +0.06 | +0.07 | 0.01 |
| delay trim0_unit | nfet 1/4 | 1 | 2.73 | +0.04 | +0.04 | 0.00 |
| ref dummy_unit | nfet 1/4 | 15 | 2.73 | +0.10 | +0.11 | 0.00 |
| bias decap | nfet 5/5 | 4 | 1.09 | +0.03 | +0.03 | 0.00 |
| ref buffer2_n | nfet 3.82/0.15 | 7 | 7.21 | +0.04 | +0.05 | 0.00 |
| delay trim1_switch | nfet 1/0.15 | 2 | 14.09 | +0.02 | +0.02 | 0.00 |
| delay trim2_switch | nfet 1/0.15 | 4 | 14.09 | +0.00 | +0.00 | 0.00 |
| ref dummy_switch | nfet 1/0.15 | 15 | 14.09 | +0.00 | +0.00 | 0.00 |
| delay trim0_switch | nfet 1/0.15 | 1 | 14.09 | -0.00 | -0.00 | 0.00 |
| bias pdecap | pfet 5/5 | 2 | 2.18 | +0.01 | +0.01 | 0.00 |
| bias hold | pfet 10/10 | 3 | 1.09 | +0.02 | +0.02 | 0.00 |
| delay decap | nfet 5/8.6 | 4 | 0.83 | +0.01 | +0.01 | 0.00 |
| delay vctrl | nfet 0.95/0.5 | 1 | 7.92 | +0.39 | +0.42 | 0.00 |
| delay trim3_switch | nfet 1/0.15 | 8 | 14.09 | +0.01 | +0.01 | 0.00 |

| predicted sigma_W (ps) | Monte Carlo sigma_W (ps) | seeds | Monte Carlo mean W (ps) | ratio | within 25 % |
|---|---|---|---|---|---|
| 26.9 | 32.0 | 24 (1 to 24) | 242.0 | 0.841 | yes |

The 83 ngspice runs (58 groups, one reference, 24 seeds) took 72 s on 8 workers and 542 s of CPU. The largest settle of a shifted run was 0.0008 %.

## narrowest at ss_cold_rclow

Made by `imatun mismatch pulsegen --setting narrowest --corner ss_cold_rclow` at commit 3ce2c58.
The setting is code 0 with vctrl at 0 V, at ss -40 C, R and C low. Without a shift W is
241.1 ps, tA 3331.1 ps and tB 3641.3 ps. The kit's slopes are 5.456 mV um (nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | count | one sigma (mV) | dtA (ps) | dtB (ps) | share (ps) |
|---|---|---|---|---|---|---|
| delay sense_load | pfet 10/4 | 2 | 1.72 | +10.33 | -0.08 | 13.91 |
| ref sense_load | pfet 10/4 | 2 | 1.72 | +0.05 | +10.78 | 12.32 |
| ref sense | nfet 2.85/2 | 1 | 2.29 | +0.03 | -8.37 | 10.04 |
| ref legs | nfet 1/4 | 26 | 2.73 | +0.11 | +8.52 | 9.71 |
| delay base | nfet 1/4 | 28 | 2.73 | +7.48 | -0.07 | 9.23 |
| delay sense | nfet 2.85/2 | 1 | 2.29 | -7.63 | +0.01 | 9.16 |
| delay inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +6.08 | -0.14 | 8.02 |
| ref inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +0.05 | +6.49 | 7.18 |
| delay switch | nfet 3.41/0.6 | 2 | 3.81 | +4.97 | +0.18 | 6.42 |
| ref switch | nfet 3.41/0.6 | 2 | 3.81 | +0.09 | +5.19 | 5.97 |
| ref inv2_p | pfet 3.35/0.35 | 2 | 10.06 | +0.00 | -4.84 | 5.78 |
| delay inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -4.66 | +0.04 | 4.87 |
| ref keeper | pfet 3.25/0.7 | 4 | 7.22 | -0.05 | -3.26 | 3.79 |
| ref clamp | nfet 3.82/0.6 | 4 | 3.60 | -0.14 | -3.28 | 3.70 |
| delay keeper | pfet 3.25/0.7 | 4 | 7.22 | -3.18 | -0.05 | 3.60 |
| bias share | pfet 8/0.5 | 1 | 5.45 | +56.21 | +59.34 | 3.52 |
| delay clamp | nfet 3.82/0.6 | 4 | 3.60 | -3.18 | -0.10 | 3.01 |
| bias drive | pfet 8/0.5 | 1 | 5.45 | -56.87 | -59.88 | 2.95 |
| ref inv3_p | pfet 3.04/0.35 | 2 | 10.56 | -0.01 | +1.13 | 1.28 |
| bias diode | nfet 1/4 | 10 | 2.73 | -17.82 | -19.46 | 1.27 |
| nor pa | pfet 3.89/0.35 | 4 | 9.33 | -0.06 | -0.00 | 1.16 |
| ref buffer1_n | nfet 3.81/0.15 | 10 | 7.22 | +0.38 | +0.40 | 1.03 |
| bias mirror | pfet 2/1 | 1 | 7.70 | -11.59 | -12.14 | 0.79 |
| nor pb | pfet 3.89/0.35 | 4 | 9.33 | -0.01 | -0.11 | 0.78 |
| nor nb | nfet 2.68/0.35 | 2 | 5.63 | -0.00 | -0.02 | 0.77 |
| ref inv4_n | nfet 3.22/0.15 | 3 | 7.85 | -0.00 | +0.70 | 0.74 |
| ref pullup | pfet 2/0.35 | 1 | 13.02 | +0.03 | -0.58 | 0.71 |
| delay pullup | pfet 2/0.35 | 1 | 13.02 | -0.52 | +0.03 | 0.62 |
| delay trim3_unit | nfet 1/4 | 8 | 2.73 | +0.18 | +0.11 | 0.52 |
| bias pdecap | pfet 5/5 | 2 | 2.18 | +0.07 | +0.08 | 0.39 |
| ref load | nfet 4/5.5 | 1 | 1.16 | +0.04 | -0.08 | 0.38 |
| bias pdiode | pfet 10/4 | 2 | 1.72 | -7.60 | -8.15 | 0.35 |
| delay trim2_unit | nfet 1/4 | 4 | 2.73 | +0.13 | +0.08 | 0.35 |
| ref inv4_p | pfet 0.6/0.35 | 1 | 23.76 | -0.00 | -0.14 | 0.34 |
| delay decap | nfet 5/8.6 | 4 | 0.83 | +0.09 | +0.09 | 0.32 |
| ref buffer1_p | pfet 3.92/0.35 | 37 | 9.30 | +0.25 | +0.27 | 0.31 |
| bias copy | nfet 1/4 | 10 | 2.73 | +7.61 | +7.80 | 0.26 |
| delay trim1_unit | nfet 1/4 | 2 | 2.73 | +0.09 | +0.05 | 0.25 |
| bias compare | nfet 1/4 | 2 | 2.73 | -3.02 | -3.27 | 0.24 |
| ref buffer2_p | pfet 3.91/0.35 | 26 | 9.31 | +0.18 | +0.19 | 0.22 |
| delay load | nfet 4/5.5 | 1 | 1.16 | -0.06 | +0.05 | 0.22 |
| ref inv5_p | pfet 3.83/0.35 | 7 | 9.41 | +0.07 | +0.30 | 0.21 |
| delay trim0_unit | nfet 1/4 | 1 | 2.73 | +0.06 | +0.04 | 0.18 |
| nor na | nfet 2.68/0.35 | 2 | 5.63 | -0.06 | +0.00 | 0.14 |
| ref buffer2_n | nfet 3.82/0.15 | 7 | 7.21 | +0.05 | +0.05 | 0.10 |
| delay vctrl | nfet 0.95/0.5 | 1 | 7.92 | +0.03 | +0.03 | 0.09 |
| bias compare_load | pfet 2/1 | 1 | 7.70 | +11.02 | +11.39 | 0.09 |
| ref inv3_n | nfet 0.42/0.15 | 1 | 21.74 | +0.04 | +0.03 | 0.08 |
| ref inv5_n | nfet 2.24/0.15 | 2 | 9.41 | +0.03 | +0.02 | 0.02 |
| bias reference | nfet 1/4 | 2 | 2.73 | +3.40 | +3.56 | 0.01 |
| ref dummy_unit | nfet 1/4 | 15 | 2.73 | +0.33 | +0.43 | 0.01 |
| bias decap | nfet 5/5 | 4 | 1.09 | +0.00 | +0.01 | 0.00 |
| bias hold | pfet 10/10 | 3 | 1.09 | +0.01 | +0.01 | 0.00 |
| delay trim1_switch | nfet 1/0.15 | 2 | 14.09 | +0.00 | -0.00 | 0.00 |
| ref dummy_switch | nfet 1/0.15 | 15 | 14.09 | +0.00 | -0.00 | 0.00 |
| delay trim3_switch | nfet 1/0.15 | 8 | 14.09 | +0.00 | -0.00 | 0.00 |
| delay trim2_switch | nfet 1/0.15 | 4 | 14.09 | +0.00 | -0.00 | 0.00 |
| delay trim0_switch | nfet 1/0.15 | 1 | 14.09 | +0.00 | -0.00 | 0.00 |

| predicted sigma_W (ps) | Monte Carlo sigma_W (ps) | seeds | Monte Carlo mean W (ps) | ratio | within 25 % |
|---|---|---|---|---|---|
| 32.3 | 36.8 | 24 (1 to 24) | 247.9 | 0.878 | yes |

The 83 ngspice runs (58 groups, one reference, 24 seeds) took 71 s on 8 workers and 552 s of CPU. The largest settle of a shifted run was 0.1135 %.

## code8 at tt

Made by `imatun mismatch pulsegen --setting code8 --corner tt` at commit 3ce2c58.
The setting is code 8 with vctrl at 0 V, at tt 27 C. Without a shift W is
796.4 ps, tA 3430.4 ps and tB 4237.2 ps. The kit's slopes are 5.456 mV um (nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | count | one sigma (mV) | dtA (ps) | dtB (ps) | share (ps) |
|---|---|---|---|---|---|---|
| bias share | pfet 8/0.5 | 1 | 5.45 | +49.39 | +59.06 | 10.50 |
| ref legs | nfet 1/4 | 26 | 2.73 | +0.14 | +9.29 | 9.56 |
| ref sense | nfet 2.85/2 | 1 | 2.29 | -0.06 | -9.43 | 9.30 |
| delay sense_load | pfet 10/4 | 2 | 1.72 | +8.57 | +0.24 | 9.17 |
| ref sense_load | pfet 10/4 | 2 | 1.72 | +0.03 | +8.82 | 8.71 |
| bias drive | pfet 8/0.5 | 1 | 5.45 | -48.95 | -59.77 | 8.70 |
| delay inv2_n | nfet 3.52/0.15 | 2 | 7.51 | +6.77 | -0.01 | 7.49 |
| delay sense | nfet 2.85/2 | 1 | 2.29 | -6.86 | -0.28 | 6.97 |
| ref inv2_n | nfet 3.52/0.15 | 2 | 7.51 | -0.00 | +6.47 | 6.42 |
| delay base | nfet 1/4 | 28 | 2.73 | +5.28 | +0.43 | 4.69 |
| ref switch | nfet 3.41/0.6 | 2 | 3.81 | +0.05 | +4.62 | 4.56 |
| delay inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -3.59 | -0.14 | 4.14 |
| delay switch | nfet 3.41/0.6 | 2 | 3.81 | +3.79 | +0.27 | 4.07 |
| bias diode | nfet 1/4 | 10 | 2.73 | -18.98 | -23.92 | 3.66 |
| ref inv2_p | pfet 3.35/0.35 | 2 | 10.06 | -0.00 | -3.86 | 3.59 |
| delay clamp | nfet 3.82/0.6 | 4 | 3.60 | -2.40 | -0.18 | 2.68 |
| bias mirror | pfet 2/1 | 1 | 7.70 | -10.39 | -13.05 | 2.67 |
| ref clamp | nfet 3.82/0.6 | 4 | 3.60 | -0.05 | -2.80 | 2.64 |
| delay trim3_unit | nfet 1/4 | 8 | 2.73 | +2.73 | +0.23 | 2.40 |
| ref keeper | pfet 3.25/0.7 | 4 | 7.22 | -0.01 | -2.35 | 2.25 |
| delay keeper | pfet 3.25/0.7 | 4 | 7.22 | -2.10 | -0.03 | 2.25 |
| bias compare_load | pfet 2/1 | 1 | 7.70 | +9.91 | +12.37 | 1.79 |
| nor nb | nfet 2.68/0.35 | 2 | 5.63 | -0.00 | -0.02 | 1.15 |
| bias copy | nfet 1/4 | 10 | 2.73 | +10.26 | +10.94 | 1.00 |
| ref inv3_p | pfet 3.04/0.35 | 2 | 10.56 | -0.00 | +0.98 | 1.00 |
| nor pa | pfet 3.89/0.35 | 4 | 9.33 | -0.29 | -0.00 | 0.77 |
| ref inv4_n | nfet 3.22/0.15 | 3 | 7.85 | -0.00 | +0.63 | 0.67 |
| ref pullup | pfet 2/0.35 | 1 | 13.02 | -0.05 | -0.72 | 0.65 |
| bias compare | nfet 1/4 | 2 | 2.73 | -3.18 | -3.94 | 0.56 |
| delay pullup | pfet 2/0.35 | 1 | 13.02 | -0.54 | -0.08 | 0.42 |
| nor pb | pfet 3.89/0.35 | 4 | 9.33 | -0.01 | -0.03 | 0.28 |
| bias reference | nfet 1/4 | 2 | 2.73 | +3.37 | +4.17 | 0.23 |
| ref load | nfet 4/5.5 | 1 | 1.16 | -0.00 | -0.21 | 0.20 |
| ref buffer2_p | pfet 3.91/0.35 | 26 | 9.31 | -0.33 | +1.10 | 0.19 |
| nor na | nfet 2.68/0.35 | 2 | 5.63 | -0.05 | -0.00 | 0.16 |
| ref inv4_p | pfet 0.6/0.35 | 1 | 23.76 | -0.05 | -0.20 | 0.16 |
| bias pdiode | pfet 10/4 | 2 | 1.72 | -8.26 | -9.01 | 0.14 |
| delay load | nfet 4/5.5 | 1 | 1.16 | -0.13 | -0.01 | 0.11 |
| ref inv3_n | nfet 0.42/0.15 | 1 | 21.74 | -0.05 | -0.17 | 0.10 |
| ref inv5_p | pfet 3.83/0.35 | 7 | 9.41 | -0.00 | +0.07 | 0.07 |
| delay trim3_switch | nfet 1/0.15 | 8 | 14.09 | +0.06 | -0.00 | 0.06 |
| ref dummy_unit | nfet 1/4 | 15 | 2.73 | +0.18 | +0.21 | 0.04 |
| ref inv5_n | nfet 2.24/0.15 | 2 | 9.41 | +0.00 | -0.01 | 0.01 |
| ref buffer1_n | nfet 3.81/0.15 | 10 | 7.22 | +0.15 | +0.17 | 0.01 |
| ref buffer1_p | pfet 3.92/0.35 | 37 | 9.30 | +0.30 | +0.28 | 0.01 |
| ref buffer2_n | nfet 3.82/0.15 | 7 | 7.21 | +0.02 | +0.03 | 0.01 |
| delay trim2_unit | nfet 1/4 | 4 | 2.73 | +0.12 | +0.12 | 0.00 |
| delay trim0_unit | nfet 1/4 | 1 | 2.73 | +0.06 | +0.06 | 0.00 |
| delay trim1_unit | nfet 1/4 | 2 | 2.73 | +0.09 | +0.08 | 0.00 |
| bias hold | pfet 10/10 | 3 | 1.09 | +0.00 | +0.00 | 0.00 |
| bias decap | nfet 5/5 | 4 | 1.09 | +0.00 | +0.00 | 0.00 |
| bias pdecap | pfet 5/5 | 2 | 2.18 | +0.01 | +0.00 | 0.00 |
| delay decap | nfet 5/8.6 | 4 | 0.83 | +0.00 | +0.00 | 0.00 |
| delay vctrl | nfet 0.95/0.5 | 1 | 7.92 | +0.00 | +0.00 | 0.00 |
| delay trim2_switch | nfet 1/0.15 | 4 | 14.09 | -0.00 | -0.00 | 0.00 |
| delay trim1_switch | nfet 1/0.15 | 2 | 14.09 | -0.00 | -0.00 | 0.00 |
| delay trim0_switch | nfet 1/0.15 | 1 | 14.09 | -0.00 | -0.00 | 0.00 |
| ref dummy_switch | nfet 1/0.15 | 15 | 14.09 | -0.00 | -0.00 | 0.00 |

| predicted sigma_W (ps) | Monte Carlo sigma_W (ps) | seeds | Monte Carlo mean W (ps) | ratio | within 25 % |
|---|---|---|---|---|---|
| 28.6 | 35.2 | 24 (1 to 24) | 805.2 | 0.813 | yes |

The 83 ngspice runs (58 groups, one reference, 24 seeds) took 70 s on 8 workers and 530 s of CPU. The largest settle of a shifted run was 0.0078 %.

## Window of the narrow end

Made by `imatun window pulsegen` at commit 0eb8b6c with uncommitted changes.

At the narrowest setting (code 0, vctrl 0) the impulse is the NOR of A falling and B rising. We take the
A-to-B time as B's rising crossing less A's falling crossing, both at VDD/2. Below the cliff the NOR
output never gets high enough for the pre-driver and the impulse at `out` collapses. Above it the FWHM
at `out` grows by the gain for every ns of A-to-B time, so the output chain multiplies sigma of the
A-to-B time on its way to the load. The limits come from the locked rows fwhm_narrowest_mc (at most 0.5
ns) and peak_lowest_mc (at least 0.25 V) in `signoff/pulsegen.limits.toml`.

The bench is the schematic generator from the clock split through the driver and the shaper into the
bench loads, with the cells' wiring estimate and the top cell's (`driver.TOP_WIRING` on a, b, c, d1, g,
out and mono), at the narrowest setting. The runs are measured in clock period 3, after 2 whole periods
from the operating point. The sweep moves the A-to-B time by extra capacitance on a starved node, the
delay cell's to shorten it and the reference's to lengthen it. The edges at a and b then keep nearly
their shape, while a capacitor on a or b would slow the edges that the NOR sees and overstate the gain.
The seeds are the kit's own mismatch (MC_MM_SWITCH = 1, seeds 1 to 24) without extra load.

The cliff is the A-to-B time at which the peak at `out` crosses 0.25 V, interpolated between the two
sweep points either side. The gain is the least-squares slope of the FWHM at `out` against the A-to-B
time over the sweep points above the cliff. The peak row's margin is the mean A-to-B time less 3 sigma,
less the cliff. The width row's margin is 0.5 ns less the sum of the FWHM at `out` at the mean A-to-B
time (interpolated in the sweep) and the gain times 3 sigma. A negative margin means that 3 sigma
reaches past the limit. The seeds' own mean + 3 sigma of the FWHM and mean - 3 sigma of the peak are
given beside the margins, and a collapsed seed counts as a whole period of FWHM there. Note that the
peak is nearly flat above the cliff, so the seeds' own peak figure holds until a seed falls past the
cliff, while the peak margin shows how close the tail of the A-to-B time comes to it.

| corner | cliff (ns) | gain | mean A-to-B (ns) | sigma (ns) | peak margin (ns) | width margin (ns) | seeds' mean - 3 sigma of peak (V) | seeds' mean + 3 sigma of FWHM (ns) | collapsed seeds |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.298 | 1.90 | 0.339 | 0.036 | -0.068 | -0.148 | 0.046 | 65.552 | 1 of 24 |
| ff_cold | 0.190 | 1.84 | 0.257 | 0.028 | -0.016 | +0.010 | 0.371 | 0.496 | 0 of 24 |
| ss_cold_rclow | 0.303 | 1.76 | 0.297 | 0.031 | -0.100 | none, the mean is below the cliff | -0.314 | 185.602 | 9 of 24 |

On this window 3 sigma reaches past the limit of peak_lowest_mc and fwhm_narrowest_mc at ss_hot,
peak_lowest_mc at ff_cold, peak_lowest_mc and fwhm_narrowest_mc at ss_cold_rclow.

| corner | gain taken over | FWHM at the mean A-to-B time (ns) | seeds' own slope above the cliff |
|---|---|---|---|
| ss_hot | delay +3 fF, delay +1.5 fF, none, reference +1.5 fF, reference +3 fF, reference +6 fF, reference +12 fF | 0.440 | 2.06 over 20 seeds |
| ff_cold | delay +8 fF, delay +5 fF, delay +3 fF, delay +1.5 fF, none, reference +1.5 fF, reference +3 fF, reference +6 fF, reference +12 fF | 0.337 | 1.92 over 24 seeds |
| ss_cold_rclow | reference +3 fF, reference +6 fF, reference +12 fF | none | 1.94 over 11 seeds |

The sweep, with the A-to-B time, the FWHM and the peak at `out` at each corner:

| extra load | ss_hot A-to-B (ns) | FWHM (ns) | peak (V) | ff_cold A-to-B (ns) | FWHM (ns) | peak (V) | ss_cold_rclow A-to-B (ns) | FWHM (ns) | peak (V) |
|---|---|---|---|---|---|---|---|---|---|
| delay +20 fF | 0.154 | collapsed | 0.000 | 0.115 | collapsed | 0.000 | 0.162 | collapsed | 0.000 |
| delay +12 fF | 0.226 | collapsed | 0.000 | 0.171 | collapsed | 0.003 | 0.213 | collapsed | 0.000 |
| delay +8 fF | 0.262 | collapsed | 0.003 | 0.198 | 0.186 | 0.344 | 0.238 | collapsed | 0.000 |
| delay +5 fF | 0.288 | 0.224 | 0.167 | 0.218 | 0.269 | 0.433 | 0.258 | collapsed | 0.001 |
| delay +3 fF | 0.306 | 0.337 | 0.322 | 0.232 | 0.295 | 0.437 | 0.272 | collapsed | 0.003 |
| delay +1.5 fF | 0.320 | 0.391 | 0.343 | 0.242 | 0.312 | 0.438 | 0.282 | collapsed | 0.005 |
| none | 0.333 | 0.427 | 0.350 | 0.252 | 0.328 | 0.439 | 0.291 | 0.170 | 0.053 |
| reference +1.5 fF | 0.348 | 0.457 | 0.353 | 0.263 | 0.347 | 0.439 | 0.301 | 0.243 | 0.232 |
| reference +3 fF | 0.362 | 0.482 | 0.354 | 0.274 | 0.366 | 0.439 | 0.312 | 0.305 | 0.323 |
| reference +6 fF | 0.392 | 0.530 | 0.355 | 0.296 | 0.404 | 0.439 | 0.333 | 0.361 | 0.345 |
| reference +12 fF | 0.451 | 0.626 | 0.355 | 0.340 | 0.467 | 0.440 | 0.375 | 0.421 | 0.348 |

The seeds:

| seed | ss_hot A-to-B (ns) | FWHM (ns) | peak (V) | ff_cold A-to-B (ns) | FWHM (ns) | peak (V) | ss_cold_rclow A-to-B (ns) | FWHM (ns) | peak (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.402 | 0.539 | 0.355 | 0.303 | 0.410 | 0.439 | 0.348 | 0.378 | 0.347 |
| 2 | 0.351 | 0.468 | 0.352 | 0.271 | 0.364 | 0.438 | 0.314 | 0.321 | 0.331 |
| 3 | 0.325 | 0.398 | 0.345 | 0.250 | 0.322 | 0.438 | 0.287 | collapsed | 0.005 |
| 4 | 0.362 | 0.488 | 0.352 | 0.273 | 0.370 | 0.437 | 0.318 | 0.335 | 0.336 |
| 5 | 0.381 | 0.512 | 0.355 | 0.287 | 0.387 | 0.439 | 0.336 | 0.362 | 0.346 |
| 6 | 0.379 | 0.514 | 0.355 | 0.286 | 0.391 | 0.439 | 0.330 | 0.365 | 0.344 |
| 7 | 0.294 | 0.264 | 0.253 | 0.222 | 0.274 | 0.434 | 0.257 | collapsed | 0.001 |
| 8 | 0.315 | 0.376 | 0.339 | 0.235 | 0.300 | 0.437 | 0.271 | collapsed | 0.003 |
| 9 | 0.332 | 0.409 | 0.347 | 0.252 | 0.322 | 0.439 | 0.291 | 0.159 | 0.036 |
| 10 | 0.360 | 0.487 | 0.354 | 0.272 | 0.369 | 0.439 | 0.315 | 0.327 | 0.334 |
| 11 | 0.375 | 0.503 | 0.354 | 0.284 | 0.382 | 0.439 | 0.329 | 0.349 | 0.344 |
| 12 | 0.258 | collapsed | 0.003 | 0.196 | 0.180 | 0.337 | 0.227 | collapsed | 0.000 |
| 13 | 0.311 | 0.363 | 0.336 | 0.236 | 0.306 | 0.436 | 0.269 | collapsed | 0.003 |
| 14 | 0.337 | 0.433 | 0.351 | 0.254 | 0.331 | 0.439 | 0.294 | 0.188 | 0.097 |
| 15 | 0.306 | 0.341 | 0.326 | 0.233 | 0.296 | 0.438 | 0.268 | collapsed | 0.002 |
| 16 | 0.358 | 0.482 | 0.354 | 0.271 | 0.365 | 0.440 | 0.309 | 0.308 | 0.327 |
| 17 | 0.383 | 0.509 | 0.354 | 0.291 | 0.391 | 0.439 | 0.337 | 0.360 | 0.345 |
| 18 | 0.354 | 0.471 | 0.352 | 0.271 | 0.362 | 0.437 | 0.303 | 0.261 | 0.270 |
| 19 | 0.285 | 0.182 | 0.069 | 0.212 | 0.246 | 0.424 | 0.255 | collapsed | 0.000 |
| 20 | 0.324 | 0.379 | 0.340 | 0.243 | 0.303 | 0.437 | 0.279 | collapsed | 0.003 |
| 21 | 0.351 | 0.457 | 0.351 | 0.267 | 0.349 | 0.437 | 0.312 | 0.294 | 0.321 |
| 22 | 0.296 | 0.287 | 0.283 | 0.227 | 0.289 | 0.437 | 0.263 | collapsed | 0.002 |
| 23 | 0.328 | 0.430 | 0.348 | 0.247 | 0.329 | 0.436 | 0.284 | 0.172 | 0.056 |
| 24 | 0.381 | 0.507 | 0.356 | 0.287 | 0.385 | 0.440 | 0.327 | 0.340 | 0.343 |

The 108 ngspice runs took 145 s on 4 workers and 561 s of CPU. From period 2 to period 3 the A-to-B time
moved by at most 2.85 ps, and the FWHM at `out` of an impulse of 0.25 V or more by at most 2.46 %. The
point without extra load also ran to period 5, and there its A-to-B time lay within 0.04 ps of period
3's, its FWHM at `out` within 0.28 ps and its peak within 0.13 mV at every corner.
