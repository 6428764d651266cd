# Clock split: bias, reference path and supply study

The clock is buffered once in `pulsegen_ref` and then split. The reference path discharges
its starved node through a fixed set of unit legs and drives five stages to node B; the delay
cell discharges its own starved node through the base legs, the trim legs that the code
turns on and the vctrl leg, and drives two stages to node A. The NOR is high from A falling
to B rising, so the impulse width is the reference's delay less the delay cell's. Both
starved nodes swing from VDD down to the switching point of their first stage, and both sets
of legs are copies of the unit diode in `pulsegen_bias`, so the two delays follow one law.

Three things set how that law moves with VDD. The legs carry the diode's current, which
`pulsegen_bias` makes from two shares: (VDD - VGS)/R1 through the bias resistor and a share
that does not grow with VDD, VGS/R2, which a small loop (the compare pair against a copy of
the diode, and a pfet into R2) forces across the share resistor and mirrors into the diode.
The first stage behind each starved node is a sense stage, an nfet against a pfet current
source biased from vbp, so it switches where the nfet carries that current, about 0.1 V above
the diode's VGS at every corner; a plain inverter there switches at a point that the pfet sets
at ss and -40 C and the nfet elsewhere. And the reference's three extra inverters add about
0.15 ns that shrinks with VDD as an inverter delay does. The share is sized so that the
starved delays grow with VDD just enough to cancel those inverters at the trim width.

The bias has no second operating point: R1 always feeds the diode, and the loop's compare
pair takes its reference current from the diode, so there is no start-up circuit. The
`startup` bench ramps VDD from 0 V in 10 ns and in 10 us at every sign-off corner and finds
vbias and vbp at their operating points 5 us later.

Every figure below comes from `python -m imatun.study` at commit 50c5b5b. Widths are from transients of
the schematic cells with the extracted wiring on the starved and tail nodes added (the
sizing's WIRING), at VCTRL_TRIM = 0 V unless a row says otherwise. The mismatch figures are from
`signoff sim signoff/pulsegen.toml pair --samples 20` on the extracted cells.

## Bias topologies tried

The four combinations of bias and first stage were run with the kept device sizes; taking
out the share leaves the resistor into the diode alone (design-review R14), and moving the
sense load's gate from vbp to the starved node makes the sense stage a plain inverter.
The table gives k_W = d ln W / d ln VDD from widths at 0.95 and 1.05 times VDD.

| topology | corner | k_W code 0 | k_W code 7 | k_W code 15 |
|---|---|---|---|---|
| resistor alone, plain first inverter | tt | no impulse | no impulse | no impulse |
| resistor alone, plain first inverter | ss_cold | no impulse | no impulse | no impulse |
| resistor alone, plain first inverter | ss_hot | no impulse | no impulse | no impulse |
| resistor alone, plain first inverter | ff_cold | no impulse | no impulse | no impulse |
| resistor alone, plain first inverter | ff_hot | no impulse | no impulse | no impulse |
| resistor and share, plain first inverter | tt | no impulse | no impulse | no impulse |
| resistor and share, plain first inverter | ss_cold | no impulse | no impulse | no impulse |
| resistor and share, plain first inverter | ss_hot | no impulse | no impulse | no impulse |
| resistor and share, plain first inverter | ff_cold | -1.20 | -1.02 | -0.94 |
| resistor and share, plain first inverter | ff_hot | -1.00 | -0.60 | -0.52 |
| resistor alone, sense stage | tt | -0.77 | -0.39 | -0.29 |
| resistor alone, sense stage | ss_cold | no impulse | no impulse | no impulse |
| resistor alone, sense stage | ss_hot | no impulse | no impulse | no impulse |
| resistor alone, sense stage | ff_cold | -1.02 | -0.59 | -0.42 |
| resistor alone, sense stage | ff_hot | -1.32 | -0.71 | -0.45 |
| resistor and share, sense stage (kept) | tt | -0.61 | -0.14 | +0.02 |
| resistor and share, sense stage (kept) | ss_cold | -0.56 | -0.15 | +0.00 |
| resistor and share, sense stage (kept) | ss_hot | -0.59 | -0.15 | +0.01 |
| resistor and share, sense stage (kept) | ff_cold | -0.66 | -0.08 | +0.08 |
| resistor and share, sense stage (kept) | ff_hot | -0.72 | +0.01 | +0.17 |

With the resistor alone the leg current rises as VDD to the power 2.4, much faster than the
swing, and every width falls with VDD. With a plain first inverter the switching point sits
near VDD less the pfet threshold at ss and -40 C, so the swing barely grows with VDD there and
that corner stands apart from the others. The sense stage with the share keeps k_W at the
trim code near zero at every corner and is kept.

## Supply coefficient of the kept design

k_W at codes 0, 7 and 15, with budget |k_W| <= 0.5.

| corner | code 0 | code 7 | code 15 |
|---|---|---|---|
| tt -40 C | -0.45 | -0.08 | +0.06 |
| tt 27 C | -0.61 | -0.14 | +0.02 |
| tt 85 C | -0.63 | -0.10 | +0.05 |
| ss -40 C, R and C high | -0.56 | -0.15 | +0.00 |
| ss 27 C, R and C high | -0.53 | -0.16 | -0.01 |
| ss 85 C, R and C high | -0.59 | -0.15 | +0.01 |
| ff -40 C, R and C low | -0.66 | -0.08 | +0.08 |
| ff 27 C, R and C low | -0.69 | -0.07 | +0.09 |
| ff 85 C, R and C low | -0.72 | +0.01 | +0.17 |
| ss -40 C, R and C low | -0.82 | -0.33 | -0.06 |
| ss 85 C, R and C low | -0.62 | -0.21 | +0.03 |
| ff -40 C, R and C high | -0.67 | -0.14 | +0.04 |
| ff 85 C, R and C high | -1.06 | -0.33 | -0.05 |

The largest |k_W| is 1.06 at code 0 (ff 85 C, R and C high), 0.33 at code 7 (ss -40 C, R and C low), 0.17 at code 15 (ff 85 C, R and C low).

## Widths, trim step and range

Code 0 at vctrl 0 is the narrowest setting; code 15 with vctrl at VDD the widest. The step is the
largest between neighbouring codes, which is the first one because the delay goes as 1/I.

| corner | narrowest (ns) | code 7 (ns) | code 15 (ns) | widest (ns) | largest step (ns) |
|---|---|---|---|---|---|
| tt -40 C | 0.263 | 0.743 | 1.076 | 1.579 | 0.090 |
| tt 27 C | 0.288 | 0.787 | 1.125 | 1.579 | 0.096 |
| tt 85 C | 0.310 | 0.837 | 1.185 | 1.616 | 0.103 |
| ss -40 C, R and C high | 0.288 | 0.831 | 1.205 | 1.720 | 0.102 |
| ss 27 C, R and C high | 0.317 | 0.881 | 1.262 | 1.733 | 0.107 |
| ss 85 C, R and C high | 0.344 | 0.935 | 1.326 | 1.778 | 0.114 |
| ff -40 C, R and C low | 0.235 | 0.649 | 0.934 | 1.392 | 0.078 |
| ff 27 C, R and C low | 0.251 | 0.685 | 0.975 | 1.384 | 0.084 |
| ff 85 C, R and C low | 0.269 | 0.738 | 1.040 | 1.426 | 0.093 |
| ss -40 C, R and C low | 0.235 | 0.645 | 0.917 | 1.194 | 0.079 |
| ss 85 C, R and C low | 0.283 | 0.726 | 1.005 | 1.252 | 0.089 |
| ff -40 C, R and C high | 0.290 | 0.849 | 1.244 | 2.048 | 0.102 |
| ff 85 C, R and C high | 0.329 | 0.968 | 1.394 | 2.071 | 0.121 |

At code 7 the width spreads from 0.649 to 0.935 ns over the corners paired
as at sign-off, a ratio of 1.44, and from 0.645 to
0.968 ns (1.50) with the crossing corners, where the
resistors and capacitors go the other way from the transistors (second review, case 2).
s, the slow-to-fast ratio of the reference's starved delay from the DC leg currents, is 1.36
over the paired corners and 1.36 with the crossings.

| target | figure | budget | |
|---|---|---|---|
| narrowest at the slowest corner (R13) | 0.344 ns at ss 85 C, R and C high | at most 0.5 ns less 3 sigma_W less 0.03 ns = 0.179 ns (measured sigma_W) | not met |
| widest at the fastest corner (R13) | 1.384 ns at ff 27 C, R and C low | at least 1.350 ns | met |
| code 0 at the slowest corner (R15) | 0.344 ns at ss 85 C, R and C high | at most 0.85 ns less 3 sigma_W = 0.555 ns | met |
| code 15 at the fastest corner (R15) | 0.934 ns at ff -40 C, R and C low | at least 0.75 ns plus 3 sigma_W = 1.045 ns | not met |
| largest trim step (R15) | 0.114 ns at ss 85 C, R and C high | at most 0.100 ns | not met |
| code 7 width at tt, 27 C | 0.787 ns | 0.800 ns |  |

## Mismatch

20 samples of the extracted pair at each corner, with the sigma that signoff prints. The hand estimate adds, for each path, its
legs' current mismatch (one unit's, measured from independent draws of the kit's mismatch model
at the diode's gate voltage, over the square root of the path's unit count) and its sense stage's
switching-point mismatch over the swing; the shared diode scales both delays together.

| corner | setting | sigma_W, samples (ns) | hand estimate (ns) | ratio | samples' range (ns) |
|---|---|---|---|---|---|
| tt | trim point | 0.077 | 0.016 | 4.72 | 0.660 to 0.927 |
| tt | narrowest | 0.074 | 0.018 | 4.19 | 0.089 to 0.371 |
| ss_hot | trim point | 0.098 | 0.019 | 5.22 | 0.766 to 1.113 |
| ss_hot | narrowest | 0.097 | 0.021 | 4.70 | 0.077 to 0.460 |

Every sample gave 1 impulse in a whole period at most. The
unit leg's current varies by 1.61 % (one sigma) and the sense stage's
switching point by 2.7 mV at tt.

The hand estimate and the samples differ by more than a factor of 1.5 at ss_hot, tt. The estimate leaves out the first stage's load pfet
and the inverters behind it, whose switching points also move with mismatch.

## Targets missed

The supply coefficient misses |k_W| <= 0.5 at code 0 at tt 27 C (-0.61), code 0 at tt 85 C (-0.63), code 0 at ss -40 C, R and C high (-0.56), code 0 at ss 27 C, R and C high (-0.53), code 0 at ss 85 C, R and C high (-0.59), code 0 at ff -40 C, R and C low (-0.66), code 0 at ff 27 C, R and C low (-0.69), code 0 at ff 85 C, R and C low (-0.72), code 0 at ss -40 C, R and C low (-0.82), code 0 at ss 85 C, R and C low (-0.62), code 0 at ff -40 C, R and C high (-0.67), code 0 at ff 85 C, R and C high (-1.06).
At code 0 the width is at its narrowest, and the reference's three extra inverters make
up a third of it; their delay falls with VDD twice as fast as the width may move, and a
share that cancels them there would overshoot at code 15. The trim code, which the
specification's supply-shift row measures, stays within the budget.

Width targets not met: narrowest at the slowest corner (R13); code 15 at the fastest corner (R15); largest trim step (R15). The figures above are the best the sizing found.
