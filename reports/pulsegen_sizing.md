# pulsegen sizing

Made by `imatun size pulsegen --spec specs/pulsegen.toml --vdd 1.2 --corners tt,ss,ff`. The equations size every cell from DC and 10 MHz AC ngspice runs of
the schematic devices at each sizing corner. A Nelder-Mead search then refines the free sizes
against transients of the schematic clock split (bias, reference, delay cell and NOR into a
pre-driver input), with the extracted cells' wiring on the starved and tail nodes added as
bench capacitance.

Every transient width in this report is taken in periodic steady state. The refinement measures
the fourth clock period after the operating point and the driver's grid the
fifth, as the sign-off benches do.

## Plan

The reference delay is 2.534 ns at tt, 27 C, over 27 unit legs
against the delay cell's 28 base legs, and the reference's three extra inverters add
about 0.166 ns. The bias resistor is 33.8 kohm and the share
resistor 127.8 kohm, so the leg current goes as VDD to the power
1.77 and the starved delays as VDD to the power 0.53.
The equations planned a narrowest width of 0.316 ns at the slowest corner, a
code 15 width of 0.936 ns at the fastest and a largest first trim step of
0.096 ns.

## Refinement

16 evaluations with seed 7. Sizes snap to the layout grid and to whole legs,
so they held 16 distinct candidates, the start included, and each was simulated once,
every setting below in a run of its own (1 gave no impulse and scored as failed). The
slowest corner is ss 85 C, R and C high and the fastest ff -40 C, R and C low.
The refined sizes were kept; the weighted shortfall went from 40.3 to
0.4. Their widths changed by at most 0.100 % from the period before.

| objective | aim | before | after |
|---|---|---|---|
| trim width at tt, 27 C (ns) | = 0.8 | 0.707 | 0.796 |
| narrowest at ss 85 C, R and C high (ns) | at most 0.38 | 0.201 | 0.336 |
| first trim step at ss 85 C, R and C high (ns) | at most 0.095 | 0.117 | 0.101 |
| code 15 at ff -40 C, R and C low (ns) | at least 0.87 | 0.833 | 0.908 |
| widest at ff -40 C, R and C low (ns) | at least 1.4 | 1.401 | 1.523 |

| free size | start | kept |
|---|---|---|
| load_l | 5.64 | 5.5 |
| share_l | 14.84 | 15.72 |
| vctrl_w | 0.86 | 0.95 |
| reference_legs | 27 | 26 |

k_W, the width's supply coefficient d ln W / d ln VDD at code 8, is checked once on the kept sizes
at every paired sizing corner, from the widths at 0.95 and 1.05 times VDD. The equations size the
share resistor for it, and the search does not aim at it. A k_W of 0.35 moves the width by about
1.75 % for a 5 % supply step. These widths changed by at most 0.086 % from the period before.

| corner | k_W | aim | |
|---|---|---|---|
| tt -40 C | +0.007 | within +-0.35 | met |
| tt 27 C | -0.069 | within +-0.35 | met |
| tt 85 C | -0.209 | within +-0.35 | met |
| ss -40 C, R and C high | -0.087 | within +-0.35 | met |
| ss 27 C, R and C high | -0.077 | within +-0.35 | met |
| ss 85 C, R and C high | -0.161 | within +-0.35 | met |
| ff -40 C, R and C low | -0.056 | within +-0.35 | met |
| ff 27 C, R and C low | -0.138 | within +-0.35 | met |
| ff 85 C, R and C low | -0.249 | within +-0.35 | met |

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
7 and 5 um, and 1 and 4 units in the second.

| follower fingers of 5 um | pre1 nfet, pfet (um) | pre2 nfet, pfet units | lowest peak (V) | at | widest narrowest FWHM (ns) | at |
|---|---|---|---|---|---|---|
| 21 | 4, 8 | 2, 3 | 0.000 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C high |
| 21 | 4, 8 | 1, 4 | 0.000 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C high |
| 21 | 5, 7 | 2, 3 | 0.002 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 21 | 5, 7 | 1, 4 | 0.002 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 21 | 6, 6 | 2, 3 | 0.003 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 21 | 6, 6 | 1, 4 | 0.004 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 21 | 7, 5 | 2, 3 | 0.013 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 21 | 7, 5 | 1, 4 | 0.103 | ss -40 C, R and C low | 0.436 | ss 85 C, R and C high |
| 27 | 4, 8 | 2, 3 | 0.000 | ss -40 C, R and C low | 100.000 | ss 85 C, R and C high |
| 27 | 4, 8 | 1, 4 | 0.001 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C high |
| 27 | 5, 7 | 2, 3 | 0.002 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 27 | 5, 7 | 1, 4 | 0.002 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 27 | 6, 6 | 2, 3 | 0.003 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 27 | 6, 6 | 1, 4 | 0.005 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 27 | 7, 5 | 2, 3 | 0.006 | ss -40 C, R and C low | 100.000 | ss -40 C, R and C low |
| 27 | 7, 5 | 1, 4 | 0.053 | ss -40 C, R and C low | 0.427 | ss 85 C, R and C high |

## Devices

| cell | device | model | w (um) | l (um) | count |
|---|---|---|---|---|---|
| pulsegen_delay | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_delay | switch | nfet_01v8_lvt | 3.41 | 0.6 | 2 |
| pulsegen_delay | keeper | pfet_01v8_lvt | 3.25 | 0.7 | 4 |
| pulsegen_delay | clamp | nfet_01v8_lvt | 3.82 | 0.6 | 4 |
| pulsegen_delay | load | nfet_01v8_lvt | 4 | 5.5 | 1 |
| pulsegen_delay | decap | nfet_01v8_lvt | 5 | 8.6 | 4 |
| pulsegen_delay | vctrl | nfet_01v8_lvt | 0.95 | 0.5 | 1 |
| pulsegen_delay | base | nfet_01v8_lvt | 1 | 4 | 28 |
| pulsegen_delay | trim_unit | nfet_01v8_lvt | 1 | 4 | 1 |
| pulsegen_delay | trim_switch | nfet_01v8_lvt | 1 | 0.15 | 1 |
| pulsegen_delay | sense | nfet_01v8_lvt | 2.85 | 2 | 1 |
| pulsegen_delay | sense_load | pfet_01v8_lvt | 10 | 4 | 2 |
| pulsegen_delay | inv2_p | pfet_01v8_lvt | 3.35 | 0.35 | 2 |
| pulsegen_delay | inv2_n | nfet_01v8_lvt | 3.52 | 0.15 | 2 |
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
| pulsegen_bias | r_share | res_high_po_0p69 | 0.69 | 15.72 | 17 |
| pulsegen_bias | hold | pfet_01v8_lvt | 10 | 10 | 3 |
| pulsegen_bias | copy | nfet_01v8_lvt | 1 | 4 | 10 |
| pulsegen_bias | pdiode | pfet_01v8_lvt | 10 | 4 | 2 |
| pulsegen_bias | pdecap | pfet_01v8_lvt | 5 | 5 | 2 |
| pulsegen_ref | buffer1_p | pfet_01v8_lvt | 3.92 | 0.35 | 37 |
| pulsegen_ref | buffer1_n | nfet_01v8_lvt | 3.81 | 0.15 | 10 |
| pulsegen_ref | buffer2_p | pfet_01v8_lvt | 3.91 | 0.35 | 26 |
| pulsegen_ref | buffer2_n | nfet_01v8_lvt | 3.82 | 0.15 | 7 |
| pulsegen_ref | pullup | pfet_01v8_lvt | 2 | 0.35 | 1 |
| pulsegen_ref | switch | nfet_01v8_lvt | 3.41 | 0.6 | 2 |
| pulsegen_ref | keeper | pfet_01v8_lvt | 3.25 | 0.7 | 4 |
| pulsegen_ref | clamp | nfet_01v8_lvt | 3.82 | 0.6 | 4 |
| pulsegen_ref | load | nfet_01v8_lvt | 4 | 5.5 | 1 |
| pulsegen_ref | legs | nfet_01v8_lvt | 1 | 4 | 26 |
| pulsegen_ref | dummy_unit | nfet_01v8_lvt | 1 | 4 | 15 |
| pulsegen_ref | dummy_switch | nfet_01v8_lvt | 1 | 0.15 | 15 |
| pulsegen_ref | sense | nfet_01v8_lvt | 2.85 | 2 | 1 |
| pulsegen_ref | sense_load | pfet_01v8_lvt | 10 | 4 | 2 |
| pulsegen_ref | inv2_p | pfet_01v8_lvt | 3.35 | 0.35 | 2 |
| pulsegen_ref | inv2_n | nfet_01v8_lvt | 3.52 | 0.15 | 2 |
| pulsegen_ref | inv3_p | pfet_01v8_lvt | 3.04 | 0.35 | 2 |
| pulsegen_ref | inv3_n | nfet_01v8_lvt | 0.42 | 0.15 | 1 |
| pulsegen_ref | inv4_p | pfet_01v8_lvt | 0.6 | 0.35 | 1 |
| pulsegen_ref | inv4_n | nfet_01v8_lvt | 3.22 | 0.15 | 3 |
| pulsegen_ref | inv5_p | pfet_01v8_lvt | 3.83 | 0.35 | 7 |
| pulsegen_ref | inv5_n | nfet_01v8_lvt | 2.24 | 0.15 | 2 |
| pulsegen_driver | pre1_n | nfet_01v8_lvt | 7 | 0.15 | 1 |
| pulsegen_driver | pre1_p | pfet_01v8_lvt | 5 | 0.35 | 1 |
| pulsegen_driver | pre2_n | nfet_01v8_lvt | 7 | 0.15 | 1 |
| pulsegen_driver | pre2_p | pfet_01v8_lvt | 8 | 0.35 | 4 |
| pulsegen_driver | follower | nfet_01v8_lvt | 6.43 | 0.15 | 21 |
| pulsegen_shaper | cs | cap_mim_m3_1 | 22.21 | 22.21 | 1 |
| pulsegen_shaper | r_hold | res_high_po_0p69 | 0.69 | 9.5 | 2 |

Each trim leg k holds 2^k unit devices and 2^k unit switches.
The trim point is vctrl = 0.000 V at code 8.

## Bias and predicted widths

From DC and AC runs of the sized bias cell and legs at each corner. k_I is the unit leg's
supply coefficient, d ln I / d ln VDD, from runs at 0.95 and 1.05 times VDD. The widths are
first order: the reference's starved delay less the delay cell's, both C (VDD/2) / I with
the measured currents and starved-node capacitance, plus the extra inverters. The
transients above and the study report hold the simulated widths.

| corner | unit leg (uA) | k_I | vbias (V) | tB starved (ns) | code 0 (ns) | code 1 (ns) | code 7 (ns) | code 15 (ns) | widest (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 2.00 | 1.64 | 0.721 | 2.431 | 0.330 | 0.406 | 0.774 | 1.107 | 1.843 |
| tt 27 C | 1.97 | 1.58 | 0.711 | 2.451 | 0.341 | 0.418 | 0.789 | 1.125 | 1.786 |
| tt 85 C | 1.94 | 1.54 | 0.701 | 2.490 | 0.354 | 0.432 | 0.809 | 1.150 | 1.767 |
| ss -40 C, R and C high | 1.74 | 1.66 | 0.734 | 2.778 | 0.384 | 0.471 | 0.891 | 1.271 | 2.113 |
| ss 27 C, R and C high | 1.72 | 1.61 | 0.723 | 2.791 | 0.396 | 0.483 | 0.905 | 1.287 | 2.042 |
| ss 85 C, R and C high | 1.70 | 1.56 | 0.712 | 2.830 | 0.410 | 0.498 | 0.926 | 1.313 | 2.018 |
| ff -40 C, R and C low | 2.35 | 1.61 | 0.712 | 2.076 | 0.280 | 0.345 | 0.659 | 0.944 | 1.562 |
| ff 27 C, R and C low | 2.31 | 1.56 | 0.704 | 2.101 | 0.290 | 0.356 | 0.675 | 0.962 | 1.518 |
| ff 85 C, R and C low | 2.28 | 1.52 | 0.696 | 2.136 | 0.302 | 0.369 | 0.692 | 0.985 | 1.502 |
| ss -40 C, R and C low | 2.24 | 1.68 | 0.764 | 2.161 | 0.340 | 0.407 | 0.733 | 1.028 | 1.603 |
| ss 85 C, R and C low | 2.16 | 1.59 | 0.751 | 2.240 | 0.368 | 0.437 | 0.775 | 1.081 | 1.565 |
| ff -40 C, R and C high | 1.82 | 1.59 | 0.682 | 2.676 | 0.322 | 0.407 | 0.813 | 1.180 | 2.079 |
| ff 85 C, R and C high | 1.78 | 1.50 | 0.658 | 2.711 | 0.343 | 0.428 | 0.840 | 1.211 | 1.963 |

s, the slow-to-fast ratio of the reference's starved delay over the paired corners, is 1.363.
Taken directly (design-review R13), the first-order narrowest width is 0.410 ns against a
budget of 0.380 ns (not met) and the widest 1.502 ns against
1.350 ns (met).
