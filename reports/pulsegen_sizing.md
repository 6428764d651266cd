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
shortfall went from 333.6 to 10.6.

| objective | aim | before | after |
|---|---|---|---|
| trim width at tt, 27 C (ns) | = 0.8 | 0.716 | 0.845 |
| narrowest at ss 85 C, R and C high (ns) | at most 0.38 | 0.227 | 0.380 |
| first trim step at ss 85 C, R and C high (ns) | at most 0.095 | 0.126 | 0.114 |
| code 15 at ff -40 C, R and C low (ns) | at least 0.87 | 0.880 | 1.001 |
| widest at ff -40 C, R and C low (ns) | at least 1.4 | 1.240 | 1.402 |
| k_W at code 0, tt 27 C | within +- 0.5 | -1.021 | -0.617 |
| k_W at code 7, tt 27 C | within +- 0.35 | -0.189 | -0.132 |
| k_W at code 15, tt 27 C | within +- 0.5 | -0.010 | 0.010 |
| k_W at code 0, ss -40 C, R and C high | within +- 0.5 | -0.987 | -0.572 |
| k_W at code 7, ss -40 C, R and C high | within +- 0.35 | -0.158 | -0.103 |

| free size | start | kept |
|---|---|---|
| load_l | 6.16 | 6.32 |
| share_l | 14.84 | 16.07 |
| vctrl_w | 0.44 | 0.47 |
| reference_legs | 24 | 23 |

## Devices

| cell | device | model | w (um) | l (um) | count |
|---|---|---|---|---|---|
| pulsegen_delay | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_delay | switch | nfet_01v8_lvt | 1.59 | 0.15 | 1 |
| pulsegen_delay | keeper | pfet_01v8_lvt | 6.04 | 0.35 | 1 |
| pulsegen_delay | clamp | nfet_01v8_lvt | 3.56 | 0.15 | 1 |
| pulsegen_delay | load | nfet_01v8_lvt | 4 | 6.32 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 5 | 8 | 4 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.47 | 0.5 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 1 | 4 | 25 |
| pulsegen_delay | trim_unit | nfet_01v8_lvt | 1 | 4 | 1 |
| pulsegen_delay | trim_switch | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | sense | nfet_01v8_lvt | 1.94 | 0.5 | 1 |
| pulsegen_delay | sense_load | pfet_01v8_lvt | 2 | 0.5 | 2 |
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
| pulsegen_bias | r_share | res_high_po_0p69 | 0.69 | 16.07 | 17 |
| pulsegen_bias | hold | pfet_01v8_lvt | 10 | 10 | 1 |
| pulsegen_bias | copy | nfet_01v8_lvt | 1 | 4 | 10 |
| pulsegen_bias | pdiode | pfet_01v8_lvt | 2 | 0.5 | 1 |
| pulsegen_bias | pdecap | pfet_01v8_lvt | 5 | 5 | 2 |
| pulsegen_ref | buffer1_p | pfet_01v8_lvt | 3.98 | 0.35 | 8 |
| pulsegen_ref | buffer1_n | nfet_01v8_lvt | 2.79 | 0.15 | 3 |
| pulsegen_ref | buffer2_p | pfet_01v8_lvt | 3.72 | 0.35 | 6 |
| pulsegen_ref | buffer2_n | nfet_01v8_lvt | 2.94 | 0.15 | 2 |
| pulsegen_ref | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_ref | switch | nfet_01v8_lvt | 1.59 | 0.15 | 1 |
| pulsegen_ref | keeper | pfet_01v8_lvt | 6.04 | 0.35 | 1 |
| pulsegen_ref | clamp | nfet_01v8_lvt | 3.56 | 0.15 | 1 |
| pulsegen_ref | load | nfet_01v8_lvt | 4 | 6.32 | 1 |
| pulsegen_ref | legs | nfet_01v8_lvt | 1 | 4 | 23 |
| pulsegen_ref | dummy_unit | nfet_01v8_lvt | 1 | 4 | 15 |
| pulsegen_ref | dummy_switch | nfet_01v8_lvt | 1 | 0.15 | 15 |
| pulsegen_ref | sense | nfet_01v8_lvt | 1.94 | 0.5 | 1 |
| pulsegen_ref | sense_load | pfet_01v8_lvt | 2 | 0.5 | 2 |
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
| tt -40 C | 1.99 | 1.64 | 0.720 | 2.686 | 0.371 | 0.465 | 0.904 | 1.286 | 1.805 |
| tt 27 C | 1.96 | 1.59 | 0.710 | 2.705 | 0.383 | 0.477 | 0.919 | 1.304 | 1.756 |
| tt 85 C | 1.93 | 1.54 | 0.701 | 2.745 | 0.396 | 0.491 | 0.939 | 1.331 | 1.744 |
| ss -40 C, R and C high | 1.74 | 1.67 | 0.733 | 3.070 | 0.431 | 0.537 | 1.038 | 1.476 | 2.041 |
| ss 27 C, R and C high | 1.72 | 1.61 | 0.722 | 3.082 | 0.443 | 0.550 | 1.052 | 1.491 | 1.982 |
| ss 85 C, R and C high | 1.69 | 1.57 | 0.711 | 3.122 | 0.457 | 0.565 | 1.074 | 1.519 | 1.967 |
| ff -40 C, R and C low | 2.34 | 1.62 | 0.711 | 2.294 | 0.315 | 0.394 | 0.770 | 1.097 | 1.548 |
| ff 27 C, R and C low | 2.30 | 1.56 | 0.703 | 2.319 | 0.326 | 0.406 | 0.785 | 1.116 | 1.510 |
| ff 85 C, R and C low | 2.27 | 1.53 | 0.695 | 2.354 | 0.338 | 0.419 | 0.804 | 1.140 | 1.499 |
| ss -40 C, R and C low | 2.23 | 1.69 | 0.764 | 2.390 | 0.376 | 0.459 | 0.848 | 1.188 | 1.557 |
| ss 85 C, R and C low | 2.15 | 1.59 | 0.750 | 2.471 | 0.405 | 0.491 | 0.893 | 1.244 | 1.541 |
| ff -40 C, R and C high | 1.81 | 1.60 | 0.682 | 2.956 | 0.368 | 0.471 | 0.955 | 1.377 | 2.058 |
| ff 85 C, R and C high | 1.77 | 1.50 | 0.657 | 2.987 | 0.388 | 0.492 | 0.981 | 1.408 | 1.948 |

s, the slow-to-fast ratio of the reference's starved delay over the paired corners, is 1.361.
Taken directly (design-review R13), the first-order narrowest width is 0.457 ns against a
budget of 0.380 ns (not met) and the widest 1.499 ns against
1.350 ns (met).
