# pulsegen sizing

Made by `imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff`. The equations size every cell from DC and 10 MHz AC ngspice runs of
the schematic devices at each sizing corner. A Nelder-Mead search then refines the free sizes
against transients of the schematic clock split (bias, reference, delay cell and NOR into a
pre-driver input), with the extracted cells' wiring on the starved and tail nodes added as
bench capacitance.

Every width in this report is a first-period width, taken in the first clock period after the
operating point. The sign-off benches measure in periodic steady state, where the widths settle
5 to 9 % narrower. The sizing moves to steady state with the redesign of the clock split.

## Plan

The reference delay is 2.534 ns at tt, 27 C, over 24 unit legs
against the delay cell's 25 base legs, and the reference's three extra inverters add
about 0.166 ns. The bias resistor is 33.8 kohm and the share
resistor 127.8 kohm, so the leg current goes as VDD to the power
1.77 and the starved delays as VDD to the power 0.53.
The equations planned a narrowest width of 0.328 ns at the slowest corner, a
code 15 width of 0.996 ns at the fastest and a largest first trim step of
0.107 ns.

## Refinement

30 evaluations with seed 7, each a transient of every setting below in its own
run (1 gave no impulse and scored as failed). The slowest corner is ss 85 C, R and C high
and the fastest ff -40 C, R and C low. The refined sizes were kept; the weighted
shortfall went from 123.5 to 18.8.

| objective | aim | before | after |
|---|---|---|---|
| trim width at tt, 27 C (ns) | = 0.8 | 0.740 | 0.831 |
| narrowest at ss 85 C, R and C high (ns) | at most 0.38 | 0.207 | 0.363 |
| first trim step at ss 85 C, R and C high (ns) | at most 0.095 | 0.141 | 0.120 |
| code 15 at ff -40 C, R and C low (ns) | at least 0.87 | 0.916 | 0.982 |
| widest at ff -40 C, R and C low (ns) | at least 1.4 | 1.458 | 1.550 |
| k_W at code 0, tt 27 C | within +- 0.5 | -1.220 | -0.752 |
| k_W at code 7, tt 27 C | within +- 0.35 | -0.269 | -0.243 |
| k_W at code 15, tt 27 C | within +- 0.5 | -0.093 | -0.081 |
| k_W at code 0, ss -40 C, R and C high | within +- 0.5 | -1.141 | -0.686 |
| k_W at code 7, ss -40 C, R and C high | within +- 0.35 | -0.246 | -0.209 |

| free size | start | kept |
|---|---|---|
| load_l | 4.98 | 4.73 |
| share_l | 14.84 | 15.05 |
| vctrl_w | 0.72 | 0.8 |
| reference_legs | 24 | 23 |

## Driver and shaper

The shaper's series MIM is 1.000 pF, for tau = 50 ohm (Cs + 1 pF)
= 100 ps. One follower finger of 5 um carries
0.288 mA with its source at the aimed 0.30 V at ss 85 C, R and C high,
so the follower law into 50 ohm asks for 21 fingers. A follower of more
than 21 fingers is drawn as 21 wider ones, which is what the top cell's corner
beside the NOR takes.

At the narrowest setting the impulse at c is short and its edges are slow, so how much of it
reaches the follower depends on the first pre-driver inverter's switching point. Each candidate
below ran the narrowest setting (code 0, vctrl 0) of the schematic generator, shaper and loads
included, with the top cell's wiring on the nets between the cells. Of those whose narrowest
FWHM stays within its 0.380 ns budget, the least follower whose lowest peak reaches the
aim is kept, then the narrowest. The kept driver has 27 fingers, a first inverter of
6 and 6 um, and 1 and 4 units in the second.

| follower fingers of 5 um | pre1 nfet, pfet (um) | pre2 nfet, pfet units | lowest peak (V) | at | widest narrowest FWHM (ns) | at |
|---|---|---|---|---|---|---|
| 21 | 4, 8 | 2, 3 | 0.004 | ss -40 C, R and C high | 0.171 | ss 85 C, R and C high |
| 21 | 4, 8 | 1, 4 | 0.005 | ss -40 C, R and C high | 0.227 | ss 85 C, R and C high |
| 21 | 5, 7 | 2, 3 | 0.099 | ss -40 C, R and C high | 0.240 | ss 85 C, R and C high |
| 21 | 5, 7 | 1, 4 | 0.192 | ss -40 C, R and C high | 0.317 | ss 85 C, R and C high |
| 21 | 6, 6 | 2, 3 | 0.243 | ss -40 C, R and C high | 0.297 | ss 85 C, R and C high |
| 21 | 6, 6 | 1, 4 | 0.306 | ss -40 C, R and C high | 0.388 | ss 85 C, R and C high |
| 21 | 7, 5 | 2, 3 | 0.291 | ss -40 C, R and C high | 0.360 | ss 85 C, R and C high |
| 21 | 7, 5 | 1, 4 | 0.316 | ss -40 C, R and C high | 0.463 | ss 85 C, R and C high |
| 27 | 4, 8 | 2, 3 | 0.005 | ss -40 C, R and C high | 0.169 | ss -40 C, R and C high |
| 27 | 4, 8 | 1, 4 | 0.005 | ss -40 C, R and C high | 0.213 | ss 85 C, R and C high |
| 27 | 5, 7 | 2, 3 | 0.049 | ss -40 C, R and C high | 0.225 | ss 85 C, R and C high |
| 27 | 5, 7 | 1, 4 | 0.137 | ss -40 C, R and C high | 0.307 | ss 85 C, R and C high |
| 27 | 6, 6 | 2, 3 | 0.203 | ss -40 C, R and C high | 0.283 | ss 85 C, R and C high |
| 27 | 6, 6 | 1, 4 | 0.314 | ss -40 C, R and C high | 0.379 | ss 85 C, R and C high |
| 27 | 7, 5 | 2, 3 | 0.285 | ss -40 C, R and C high | 0.345 | ss 85 C, R and C high |
| 27 | 7, 5 | 1, 4 | 0.341 | ss -40 C, R and C high | 0.454 | ss 85 C, R and C high |

## Devices

| cell | device | model | w (um) | l (um) | count |
|---|---|---|---|---|---|
| pulsegen_delay | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_delay | switch | nfet_01v8_lvt | 1.59 | 0.15 | 1 |
| pulsegen_delay | keeper | pfet_01v8_lvt | 3.02 | 0.7 | 4 |
| pulsegen_delay | clamp | nfet_01v8_lvt | 3.56 | 0.15 | 1 |
| pulsegen_delay | load | nfet_01v8_lvt | 4 | 4.73 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 5 | 8 | 4 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.8 | 0.5 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 1 | 4 | 25 |
| pulsegen_delay | trim_unit | nfet_01v8_lvt | 1 | 4 | 1 |
| pulsegen_delay | trim_switch | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | sense | nfet_01v8_lvt | 2.85 | 2 | 1 |
| pulsegen_delay | sense_load | pfet_01v8_lvt | 5 | 2 | 2 |
| pulsegen_delay | inv2_p | pfet_01v8_lvt | 3.35 | 0.35 | 4 |
| pulsegen_delay | inv2_n | nfet_01v8_lvt | 3.52 | 0.15 | 1 |
| pulsegen_nor | pb | pfet_01v8_lvt | 3.89 | 0.35 | 4 |
| pulsegen_nor | pa | pfet_01v8_lvt | 3.89 | 0.35 | 4 |
| pulsegen_nor | na | nfet_01v8_lvt | 2.68 | 0.35 | 2 |
| pulsegen_nor | nb | nfet_01v8_lvt | 2.68 | 0.35 | 2 |
| pulsegen_bias | r_supply | res_high_po_0p69 | 0.69 | 13.24 | 5 |
| pulsegen_bias | diode | nfet_01v8_lvt | 1 | 4 | 10 |
| pulsegen_bias | decap | nfet_01v8_lvt | 5 | 5 | 4 |
| pulsegen_bias | compare | nfet_01v8_lvt | 1 | 4 | 2 |
| pulsegen_bias | compare_load | pfet_01v8_lvt | 2 | 1 | 1 |
| pulsegen_bias | mirror | pfet_01v8_lvt | 2 | 1 | 1 |
| pulsegen_bias | reference | nfet_01v8_lvt | 1 | 4 | 2 |
| pulsegen_bias | drive | pfet_01v8_lvt | 8 | 0.5 | 1 |
| pulsegen_bias | share | pfet_01v8_lvt | 8 | 0.5 | 1 |
| pulsegen_bias | r_share | res_high_po_0p69 | 0.69 | 15.05 | 17 |
| pulsegen_bias | hold | pfet_01v8_lvt | 10 | 10 | 3 |
| pulsegen_bias | copy | nfet_01v8_lvt | 1 | 4 | 10 |
| pulsegen_bias | pdiode | pfet_01v8_lvt | 5 | 2 | 2 |
| pulsegen_bias | pdecap | pfet_01v8_lvt | 5 | 5 | 2 |
| pulsegen_ref | buffer1_p | pfet_01v8_lvt | 3.92 | 0.35 | 25 |
| pulsegen_ref | buffer1_n | nfet_01v8_lvt | 3.68 | 0.15 | 7 |
| pulsegen_ref | buffer2_p | pfet_01v8_lvt | 3.82 | 0.35 | 18 |
| pulsegen_ref | buffer2_n | nfet_01v8_lvt | 3.61 | 0.15 | 5 |
| pulsegen_ref | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_ref | switch | nfet_01v8_lvt | 1.59 | 0.15 | 1 |
| pulsegen_ref | keeper | pfet_01v8_lvt | 3.02 | 0.7 | 4 |
| pulsegen_ref | clamp | nfet_01v8_lvt | 3.56 | 0.15 | 1 |
| pulsegen_ref | load | nfet_01v8_lvt | 4 | 4.73 | 1 |
| pulsegen_ref | legs | nfet_01v8_lvt | 1 | 4 | 23 |
| pulsegen_ref | dummy_unit | nfet_01v8_lvt | 1 | 4 | 15 |
| pulsegen_ref | dummy_switch | nfet_01v8_lvt | 1 | 0.15 | 15 |
| pulsegen_ref | sense | nfet_01v8_lvt | 2.85 | 2 | 1 |
| pulsegen_ref | sense_load | pfet_01v8_lvt | 5 | 2 | 2 |
| pulsegen_ref | inv2_p | pfet_01v8_lvt | 3.35 | 0.35 | 4 |
| pulsegen_ref | inv2_n | nfet_01v8_lvt | 3.52 | 0.15 | 1 |
| pulsegen_ref | inv3_p | pfet_01v8_lvt | 3.04 | 0.35 | 2 |
| pulsegen_ref | inv3_n | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| pulsegen_ref | inv4_p | pfet_01v8_lvt | 0.6 | 0.35 | 1 |
| pulsegen_ref | inv4_n | nfet_01v8_lvt | 3.22 | 0.15 | 3 |
| pulsegen_ref | inv5_p | pfet_01v8_lvt | 3.83 | 0.35 | 7 |
| pulsegen_ref | inv5_n | nfet_01v8_lvt | 2.24 | 0.15 | 2 |
| pulsegen_driver | pre1_n | nfet_01v8_lvt | 6 | 0.15 | 1 |
| pulsegen_driver | pre1_p | pfet_01v8_lvt | 6 | 0.35 | 1 |
| pulsegen_driver | pre2_n | nfet_01v8_lvt | 6 | 0.15 | 1 |
| pulsegen_driver | pre2_p | pfet_01v8_lvt | 8 | 0.35 | 4 |
| pulsegen_driver | follower | nfet_01v8_lvt | 6.43 | 0.15 | 21 |
| pulsegen_shaper | cs | cap_mim_m3_1 | 22.21 | 22.21 | 1 |
| pulsegen_shaper | r_hold | res_high_po_0p69 | 0.69 | 9.5 | 2 |

Each trim leg k holds 2^k unit devices and 2^k unit switches.
The trim point is vctrl = 0.000 V at code 7.

## Bias and predicted widths

From DC and AC runs of the sized bias cell and legs at each corner. k_I is the unit leg's
supply coefficient, d ln I / d ln VDD, from runs at 0.95 and 1.05 times VDD. The widths are
first order: the reference's starved delay less the delay cell's, both C (VDD/2) / I with
the measured currents and starved-node capacitance, plus the extra inverters. The
transients above and the study report hold the simulated widths.

| corner | unit leg (uA) | k_I | vbias (V) | tB starved (ns) | code 0 (ns) | code 1 (ns) | code 7 (ns) | code 15 (ns) | widest (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 2.02 | 1.62 | 0.722 | 2.392 | 0.348 | 0.431 | 0.822 | 1.163 | 1.811 |
| tt 27 C | 1.99 | 1.57 | 0.712 | 2.412 | 0.359 | 0.443 | 0.837 | 1.181 | 1.760 |
| tt 85 C | 1.96 | 1.53 | 0.703 | 2.450 | 0.372 | 0.457 | 0.857 | 1.207 | 1.746 |
| ss -40 C, R and C high | 1.76 | 1.65 | 0.735 | 2.732 | 0.404 | 0.498 | 0.944 | 1.333 | 2.070 |
| ss 27 C, R and C high | 1.74 | 1.59 | 0.724 | 2.745 | 0.416 | 0.511 | 0.959 | 1.350 | 2.007 |
| ss 85 C, R and C high | 1.71 | 1.55 | 0.713 | 2.784 | 0.430 | 0.527 | 0.980 | 1.377 | 1.988 |
| ff -40 C, R and C low | 2.37 | 1.60 | 0.713 | 2.044 | 0.295 | 0.366 | 0.700 | 0.992 | 1.539 |
| ff 27 C, R and C low | 2.33 | 1.55 | 0.705 | 2.069 | 0.306 | 0.377 | 0.716 | 1.011 | 1.500 |
| ff 85 C, R and C low | 2.30 | 1.51 | 0.698 | 2.103 | 0.318 | 0.391 | 0.734 | 1.034 | 1.489 |
| ss -40 C, R and C low | 2.27 | 1.67 | 0.766 | 2.124 | 0.355 | 0.429 | 0.774 | 1.077 | 1.574 |
| ss 85 C, R and C low | 2.18 | 1.58 | 0.753 | 2.202 | 0.384 | 0.460 | 0.818 | 1.131 | 1.547 |
| ff -40 C, R and C high | 1.84 | 1.58 | 0.683 | 2.636 | 0.342 | 0.434 | 0.866 | 1.242 | 2.044 |
| ff 85 C, R and C high | 1.80 | 1.49 | 0.659 | 2.670 | 0.363 | 0.456 | 0.893 | 1.274 | 1.939 |

s, the slow-to-fast ratio of the reference's starved delay over the paired corners, is 1.362.
Taken directly (design-review R13), the first-order narrowest width is 0.430 ns against a
budget of 0.380 ns (not met) and the widest 1.489 ns against
1.350 ns (met).
