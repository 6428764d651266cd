# pulsegen sizing

Made by `imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff`. The equations size every cell from DC and 10 MHz AC ngspice runs of
the schematic devices at each sizing corner. A Nelder-Mead search then refines the free sizes
against transients of the schematic clock split (bias, reference, delay cell and NOR into a
pre-driver input), with the extracted cells' wiring on the starved and tail nodes added as
bench capacitance.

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

20 evaluations with seed 7, each a transient of every setting below in its own
run (1 gave no impulse and scored as failed). The slowest corner is ss 85 C, R and C high
and the fastest ff -40 C, R and C low. The refined sizes were kept; the weighted
shortfall went from 313.4 to 6.4.

| objective | aim | before | after |
|---|---|---|---|
| trim width at tt, 27 C (ns) | = 0.8 | 0.669 | 0.787 |
| narrowest at ss 85 C, R and C high (ns) | at most 0.38 | 0.187 | 0.344 |
| first trim step at ss 85 C, R and C high (ns) | at most 0.095 | 0.129 | 0.114 |
| code 15 at ff -40 C, R and C low (ns) | at least 0.87 | 0.827 | 0.934 |
| widest at ff -40 C, R and C low (ns) | at least 1.4 | 1.283 | 1.392 |
| k_W at code 0, tt 27 C | within +- 0.5 | -1.236 | -0.610 |
| k_W at code 7, tt 27 C | within +- 0.35 | -0.273 | -0.144 |
| k_W at code 15, tt 27 C | within +- 0.5 | -0.078 | 0.017 |
| k_W at code 0, ss -40 C, R and C high | within +- 0.5 | -1.204 | -0.562 |
| k_W at code 7, ss -40 C, R and C high | within +- 0.35 | -0.293 | -0.148 |

| free size | start | kept |
|---|---|---|
| load_l | 4.98 | 5.47 |
| share_l | 14.84 | 13.09 |
| vctrl_w | 0.72 | 0.67 |
| reference_legs | 24 | 23 |

## Devices

| cell | device | model | w (um) | l (um) | count |
|---|---|---|---|---|---|
| pulsegen_delay | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_delay | switch | nfet_01v8_lvt | 1.59 | 0.15 | 1 |
| pulsegen_delay | keeper | pfet_01v8_lvt | 6.04 | 0.35 | 1 |
| pulsegen_delay | clamp | nfet_01v8_lvt | 3.56 | 0.15 | 1 |
| pulsegen_delay | load | nfet_01v8_lvt | 4 | 5.47 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 5 | 8 | 4 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.67 | 0.5 | 1 |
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
| pulsegen_bias | r_share | res_high_po_0p69 | 0.69 | 13.09 | 17 |
| pulsegen_bias | hold | pfet_01v8_lvt | 10 | 10 | 3 |
| pulsegen_bias | copy | nfet_01v8_lvt | 1 | 4 | 10 |
| pulsegen_bias | pdiode | pfet_01v8_lvt | 5 | 2 | 2 |
| pulsegen_bias | pdecap | pfet_01v8_lvt | 5 | 5 | 2 |
| pulsegen_ref | buffer1_p | pfet_01v8_lvt | 3.98 | 0.35 | 8 |
| pulsegen_ref | buffer1_n | nfet_01v8_lvt | 2.79 | 0.15 | 3 |
| pulsegen_ref | buffer2_p | pfet_01v8_lvt | 3.72 | 0.35 | 6 |
| pulsegen_ref | buffer2_n | nfet_01v8_lvt | 2.94 | 0.15 | 2 |
| pulsegen_ref | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_ref | switch | nfet_01v8_lvt | 1.59 | 0.15 | 1 |
| pulsegen_ref | keeper | pfet_01v8_lvt | 6.04 | 0.35 | 1 |
| pulsegen_ref | clamp | nfet_01v8_lvt | 3.56 | 0.15 | 1 |
| pulsegen_ref | load | nfet_01v8_lvt | 4 | 5.47 | 1 |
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
| tt -40 C | 2.09 | 1.58 | 0.726 | 2.593 | 0.364 | 0.454 | 0.877 | 1.247 | 1.867 |
| tt 27 C | 2.06 | 1.53 | 0.717 | 2.619 | 0.376 | 0.467 | 0.894 | 1.268 | 1.817 |
| tt 85 C | 2.02 | 1.50 | 0.708 | 2.665 | 0.390 | 0.482 | 0.917 | 1.297 | 1.806 |
| ss -40 C, R and C high | 1.83 | 1.60 | 0.739 | 2.958 | 0.422 | 0.524 | 1.007 | 1.428 | 2.125 |
| ss 27 C, R and C high | 1.80 | 1.55 | 0.729 | 2.978 | 0.435 | 0.538 | 1.023 | 1.447 | 2.064 |
| ss 85 C, R and C high | 1.77 | 1.52 | 0.718 | 3.025 | 0.450 | 0.554 | 1.047 | 1.478 | 2.049 |
| ff -40 C, R and C low | 2.45 | 1.56 | 0.717 | 2.217 | 0.309 | 0.386 | 0.748 | 1.064 | 1.592 |
| ff 27 C, R and C low | 2.41 | 1.51 | 0.710 | 2.248 | 0.320 | 0.398 | 0.766 | 1.086 | 1.555 |
| ff 85 C, R and C low | 2.37 | 1.48 | 0.703 | 2.289 | 0.332 | 0.412 | 0.786 | 1.112 | 1.546 |
| ss -40 C, R and C low | 2.35 | 1.62 | 0.771 | 2.296 | 0.369 | 0.448 | 0.822 | 1.149 | 1.611 |
| ss 85 C, R and C low | 2.26 | 1.54 | 0.759 | 2.389 | 0.399 | 0.481 | 0.870 | 1.209 | 1.592 |
| ff -40 C, R and C high | 1.90 | 1.54 | 0.687 | 2.865 | 0.360 | 0.460 | 0.929 | 1.338 | 2.124 |
| ff 85 C, R and C high | 1.85 | 1.46 | 0.663 | 2.911 | 0.382 | 0.483 | 0.960 | 1.375 | 2.019 |

s, the slow-to-fast ratio of the reference's starved delay over the paired corners, is 1.364.
Taken directly (design-review R13), the first-order narrowest width is 0.450 ns against a
budget of 0.380 ns (not met) and the widest 1.546 ns against
1.350 ns (met).
