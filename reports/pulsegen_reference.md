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
source biased from vbp, so it switches where the nfet carries that current, which the sizing
places 0.1 V above the diode's VGS at every corner; a plain inverter there switches at a point that the pfet sets
at ss and -40 C and the nfet elsewhere. And the reference's three extra inverters add what the
sizing estimates at 0.17 ns, which shrinks with VDD as an inverter delay does. The share is sized so that the
starved delays grow with VDD just enough to cancel those inverters at the trim width.

The bias has no second operating point: R1 always feeds the diode, and the loop's compare
pair takes its reference current from the diode, so there is no start-up circuit. The
`startup` bench ramps VDD from 0 V in 10 ns and in 10 us at every sign-off corner and finds
vbias and vbp at their operating points 5 us later.

Every figure below comes from `python -m imatun.study` at commit 679c1d8. Widths are from transients of
the schematic cells with the extracted wiring on the starved and tail nodes added (the
sizing's WIRING), at VCTRL_TRIM = 0 V unless a row says otherwise. The mismatch figures are from
`signoff sim signoff/pulsegen.toml pair --samples 20` on the extracted cells.
The study's own transients take first-period widths, in the first clock period after the
operating point, while the sign-off benches measure in periodic steady state. The study moves
to steady state with the redesign of the clock split.

## Bias topologies tried

The four combinations of bias and first stage were run with the kept device sizes; taking
out the share leaves the resistor into the diode alone (design-review R14), and moving the
sense load's gate from vbp to the starved node makes the sense stage a plain inverter.
The table gives k_W = d ln W / d ln VDD from widths at 0.95 and 1.05 times VDD.

| topology | corner | k_W code 0 | k_W code 7 | k_W code 15 |
|---|---|---|---|---|
| resistor alone, plain first inverter | tt | -1.29 | -1.14 | -1.09 |
| resistor alone, plain first inverter | ss_cold | -1.43 | -1.34 | -1.30 |
| resistor alone, plain first inverter | ss_hot | -1.21 | -1.02 | -0.97 |
| resistor alone, plain first inverter | ff_cold | -1.52 | -1.47 | -1.40 |
| resistor alone, plain first inverter | ff_hot | -1.36 | -1.10 | -0.98 |
| resistor and share, plain first inverter | tt | -1.07 | -0.81 | -0.74 |
| resistor and share, plain first inverter | ss_cold | -1.13 | -0.88 | -0.83 |
| resistor and share, plain first inverter | ss_hot | -1.03 | -0.73 | -0.66 |
| resistor and share, plain first inverter | ff_cold | -1.22 | -1.03 | -0.94 |
| resistor and share, plain first inverter | ff_hot | -1.08 | -0.67 | -0.57 |
| resistor alone, sense stage | tt | -0.84 | -0.45 | -0.33 |
| resistor alone, sense stage | ss_cold | -0.84 | -0.47 | -0.36 |
| resistor alone, sense stage | ss_hot | -0.82 | -0.47 | -0.37 |
| resistor alone, sense stage | ff_cold | -1.06 | -0.60 | -0.43 |
| resistor alone, sense stage | ff_hot | -1.44 | -0.80 | -0.56 |
| resistor and share, sense stage (kept) | tt | -0.75 | -0.24 | -0.08 |
| resistor and share, sense stage (kept) | ss_cold | -0.69 | -0.21 | -0.06 |
| resistor and share, sense stage (kept) | ss_hot | -0.69 | -0.25 | -0.11 |
| resistor and share, sense stage (kept) | ff_cold | -0.78 | -0.17 | -0.00 |
| resistor and share, sense stage (kept) | ff_hot | -0.98 | -0.20 | -0.02 |

Over the five sign-off corners the largest |k_W| at the trim code is 0.25 for resistor and share, sense stage (kept), 0.80 for resistor alone, sense stage, 1.03 for resistor and share, plain first inverter, 1.47 for resistor alone, plain first inverter. Without the share the leg current rises as VDD/(VDD - VGS), faster than the swing,
so the width falls with VDD. A plain first inverter switches where its pfet and nfet balance,
which at ss and -40 C sits near VDD less the pfet threshold, so its swing follows neither VDD
nor the diode. The kept topology is the sense stage with the share.

## Supply coefficient of the kept design

k_W at codes 0, 7 and 15, with budget |k_W| <= 0.5.

| corner | code 0 | code 7 | code 15 |
|---|---|---|---|
| tt -40 C | -0.58 | -0.14 | +0.01 |
| tt 27 C | -0.75 | -0.24 | -0.08 |
| tt 85 C | -0.80 | -0.23 | -0.07 |
| ss -40 C, R and C high | -0.69 | -0.21 | -0.06 |
| ss 27 C, R and C high | -0.68 | -0.25 | -0.09 |
| ss 85 C, R and C high | -0.69 | -0.25 | -0.11 |
| ff -40 C, R and C low | -0.78 | -0.17 | -0.00 |
| ff 27 C, R and C low | -0.86 | -0.20 | -0.04 |
| ff 85 C, R and C low | -0.98 | -0.20 | -0.02 |
| ss -40 C, R and C low | -0.99 | -0.47 | -0.12 |
| ss 85 C, R and C low | -0.86 | -0.35 | -0.08 |
| ff -40 C, R and C high | -0.76 | -0.22 | -0.03 |
| ff 85 C, R and C high | -1.22 | -0.53 | -0.26 |

The largest |k_W| is 1.22 at code 0 (ff 85 C, R and C high), 0.53 at code 7 (ff 85 C, R and C high), 0.26 at code 15 (ff 85 C, R and C high).

## Widths, trim step and range

Code 0 at vctrl 0 is the narrowest setting; code 15 with vctrl at VDD the widest. The step is the
largest between neighbouring codes, which is the first one because the delay goes as 1/I.

| corner | narrowest (ns) | code 7 (ns) | code 15 (ns) | widest (ns) | largest step (ns) |
|---|---|---|---|---|---|
| tt -40 C | 0.272 | 0.773 | 1.118 | 1.735 | 0.093 |
| tt 27 C | 0.302 | 0.831 | 1.190 | 1.766 | 0.100 |
| tt 85 C | 0.327 | 0.892 | 1.269 | 1.831 | 0.109 |
| ss -40 C, R and C high | 0.297 | 0.856 | 1.240 | 1.861 | 0.104 |
| ss 27 C, R and C high | 0.330 | 0.922 | 1.323 | 1.918 | 0.112 |
| ss 85 C, R and C high | 0.363 | 0.990 | 1.410 | 1.998 | 0.120 |
| ff -40 C, R and C low | 0.244 | 0.681 | 0.982 | 1.550 | 0.082 |
| ff 27 C, R and C low | 0.264 | 0.727 | 1.040 | 1.563 | 0.089 |
| ff 85 C, R and C low | 0.282 | 0.785 | 1.112 | 1.616 | 0.098 |
| ss -40 C, R and C low | 0.246 | 0.672 | 0.956 | 1.288 | 0.082 |
| ss 85 C, R and C low | 0.303 | 0.781 | 1.087 | 1.415 | 0.094 |
| ff -40 C, R and C high | 0.299 | 0.884 | 1.298 | 2.268 | 0.106 |
| ff 85 C, R and C high | 0.336 | 1.007 | 1.459 | 2.309 | 0.126 |

At code 7 the width spreads from 0.681 to 0.990 ns over the corners paired
as at sign-off, a ratio of 1.46, and from 0.672 to
1.007 ns (1.50) with the crossing corners, where the
resistors and capacitors go the other way from the transistors (second review, case 2).
s, the slow-to-fast ratio of the reference's starved delay from the DC leg currents, is 1.36
over the paired corners and 1.36 with the crossings.

| target | figure | budget | |
|---|---|---|---|
| narrowest at the slowest corner (R13) | 0.363 ns at ss 85 C, R and C high | at most 0.5 ns less 3 sigma_W less 0.03 ns = 0.181 ns (measured sigma_W) | not met |
| widest at the fastest corner (R13) | 1.550 ns at ff -40 C, R and C low | at least 1.350 ns | met |
| code 0 at the slowest corner (R15) | 0.363 ns at ss 85 C, R and C high | at most 0.85 ns less 3 sigma_W = 0.583 ns | met |
| code 15 at the fastest corner (R15) | 0.982 ns at ff -40 C, R and C low | at least 0.75 ns plus 3 sigma_W = 1.017 ns | not met |
| largest trim step (R15) | 0.120 ns at ss 85 C, R and C high | at most 0.100 ns | not met |
| code 7 width at tt, 27 C | 0.831 ns | 0.800 ns |  |

## Mismatch

20 samples of the extracted pair at each corner, with the sigma that signoff prints. The hand estimate adds, for each path, its
legs' current mismatch (one unit's, measured from independent draws of the kit's mismatch model
at the diode's gate voltage, over the square root of the path's unit count) and its sense stage's
switching-point mismatch over the swing; the shared diode scales both delays together.

| corner | setting | sigma_W, samples (ns) | hand estimate (ns) | ratio | samples' range (ns) |
|---|---|---|---|---|---|
| tt | trim point | 0.069 | 0.013 | 5.16 | 0.724 to 0.948 |
| tt | narrowest | 0.073 | 0.015 | 4.97 | 0.122 to 0.372 |
| ss_hot | trim point | 0.089 | 0.019 | 4.65 | 0.847 to 1.138 |
| ss_hot | narrowest | 0.097 | 0.021 | 4.61 | 0.114 to 0.447 |

Every sample gave 1 impulse in a whole period at most. The
unit leg's current varies by 1.93 % (one sigma) and the sense stage's
switching point by 2.1 mV at tt.

To see where the rest comes from, 24 mismatch draws of the schematic pair at tt,
27 C give sigma_W at code 7 with parts of the starved stage enlarged:

| starved stage | sigma_W (ns) | mean width (ns) |
|---|---|---|
| as sized | 0.055 | 0.841 |
| keeper, clamp and switch at four times the area | 0.047 | 1.060 |
| sense stage at four times the area | 0.060 | 1.155 |

The hand estimate and the samples differ by more than a factor of 1.5 at ss_hot, tt. The estimate holds only the legs and the sense
stage. Enlarging parts of the starved stage moves the schematic's sigma_W by -14 % (keeper, clamp and switch at four times the area) and +8 % (sense stage at four times the area),
so none of them closes the gap, and the source of the rest has not been found.

## Targets missed

The supply coefficient misses |k_W| <= 0.5 at code 0 at tt -40 C (-0.58), code 0 at tt 27 C (-0.75), code 0 at tt 85 C (-0.80), code 0 at ss -40 C, R and C high (-0.69), code 0 at ss 27 C, R and C high (-0.68), code 0 at ss 85 C, R and C high (-0.69), code 0 at ff -40 C, R and C low (-0.78), code 0 at ff 27 C, R and C low (-0.86), code 0 at ff 85 C, R and C low (-0.98), code 0 at ss -40 C, R and C low (-0.99), code 0 at ss 85 C, R and C low (-0.86), code 0 at ff -40 C, R and C high (-0.76), code 0 at ff 85 C, R and C high (-1.22), code 7 at ff 85 C, R and C high (-0.53).
At code 0 the width is at its narrowest, and the reference's three extra inverters make
up a third of it; their delay falls with VDD twice as fast as the width may move, and a
share that cancels them there would overshoot at code 15.

Width targets not met: narrowest at the slowest corner (R13); code 15 at the fastest corner (R15); largest trim step (R15). The figures above are the best the sizing found.

## The bias under the clock

Made by `python -m imatun.clock` at commit b2201cf with uncommitted changes.

The runs take signoff's extracted top cell (wiring capacitance only) at tt, 27 C, code 5 and vctrl at
VCTRL_TRIM, with the 50 ohm and 1 pF loads on `out` and `mono` and 50 ps clock edges. Each run starts
from its operating point, lets 4 whole clock periods pass and measures the next one. Its waveforms are
kept in `build/clock/RUN`, where RUN is the name in the tables. The width is the FWHM at the load, and
settle is its change from the period before, which must stay under 0.2 %. A bias node's value at the
rising edge is taken 0.5 ns before the edge and given from its operating point. Its offset is its mean
over the measured period less the operating point, and its kick at an edge is its value 20 ns after the
edge less its value 0.5 ns before it.

At 10 MHz and 50 % duty (run `10mhz_50pct`) the width and the bias at each rising edge are:

| period | width (ns) | change (%) | vbias at the rising edge (mV) | vbp at the rising edge (mV) |
|---|---|---|---|---|
| 0 | 0.823 |  | +0.00 | +0.00 |
| 1 | 0.763 | -7.28 | +8.99 | -15.98 |
| 2 | 0.762 | -0.12 | +9.46 | -16.80 |
| 3 | 0.762 | +0.01 | +9.47 | -16.82 |
| 4 | 0.762 | +0.00 | +9.47 | -16.82 |

| node | operating point (V) | mean (V) | offset (mV) | rising-edge kick (mV) | falling-edge kick (mV) |
|---|---|---|---|---|---|
| vbias | 0.7123 | 0.7110 | -1.32 | -49.25 | +44.69 |
| vbp | 0.3415 | 0.3438 | +2.23 | +63.57 | -68.94 |

The rising edge moves vbias by -49.25 mV and the falling edge by +44.69 mV. The rising edge moves vbp by
+63.57 mV and the falling edge by -68.94 mV. Over a whole period the kicks nearly cancel, and the mean
offsets are -1.32 mV on vbias and +2.23 mV on vbp. The impulse at the load rises 4.483 ns after the
rising clock edge, so the starved delays that set it run just after that edge, from a bias that is
further off than its mean, with vbias +9.47 mV and vbp -16.82 mV from the operating points at the edge.
The node further off is vbp, left there by the falling edge's kick of -68.94 mV, which has not decayed by
the next rising edge.

With the bias off its operating point the width goes from 0.823 ns in the first period to 0.762 ns in
steady state (-7.38 %), so a width from the first period after the operating point is not the width of
the running block. The runs save the bias nodes alone, so they cannot tell how much of that change is the
bias's and how much comes from other nodes that the clock also moves off their operating points.

| clock | run | width (ns) | settle (%) | vbias offset (mV) | vbp offset (mV) | vbias at the rising edge (mV) | vbp at the rising edge (mV) |
|---|---|---|---|---|---|---|---|
| 5 MHz | `5mhz_50pct` | 0.793 | 0.000 | -0.94 | +1.85 | +2.11 | -3.68 |
| 10 MHz | `10mhz_50pct` | 0.762 | 0.001 | -1.32 | +2.23 | +9.47 | -16.82 |
| 20 MHz | `20mhz_50pct` | 0.720 | 0.105 | -1.31 | +1.39 | +18.80 | -26.01 |

From 5 to 20 MHz the width spreads by 9.61 % of its 10 MHz value, so it depends on the clock's frequency.
The mean offsets go from -0.94 to -1.31 mV on vbias and +1.85 to +1.39 mV on vbp, while the bias at the
rising edge goes from +2.11 to +18.80 mV on vbias and -3.68 to -26.01 mV on vbp. The faster the clock,
the less time the falling edge's kick has to decay before the next impulse.

| duty (%) | run | width (ns) | change from 50 % (%) | settle (%) | vbias at the rising edge (mV) | vbp at the rising edge (mV) |
|---|---|---|---|---|---|---|
| 30 | `10mhz_30pct` | 0.783 | +2.71 | 0.000 | +3.88 | -6.32 |
| 45 | `10mhz_45pct` | 0.769 | +0.98 | 0.000 | +7.49 | -13.25 |
| 50 | `10mhz_50pct` | 0.762 | +0.00 | 0.001 | +9.47 | -16.82 |
| 55 | `10mhz_55pct` | 0.753 | -1.22 | 0.001 | +12.06 | -21.12 |
| 70 | `10mhz_70pct` | 0.711 | -6.72 | 0.003 | +23.94 | -37.75 |

A least-squares fit over 45 to 55 % duty gives -0.220 % of the 50 % width per percent of duty, so the
width moves by 2.20 % over that span. The plan aims at less than 1 %, and the aim is not met. A longer
high time leaves a shorter low time for the falling edge's kick to decay, and the bias at the rising edge
moves further off as the width falls.

Every run settled to under 0.2 %, and the largest change from the period before is 0.105 % in
`20mhz_50pct`.
