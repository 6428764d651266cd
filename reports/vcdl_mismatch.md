# vcdl tap spacing mismatch by device group

Each tap of the delay line is set by one `vcdl_stage`, two current-starved inverters in series.
Inverter 1 takes the previous tap and drives the inner node x, and inverter 2 takes x and drives
the tap. On the rising edge of the frame clock the spacing ending at tap k is mostly the starved
fall of x through switch 1 and leg 1, until x reaches the trip set by pullup 2. On the falling
edge it is the starved fall of the tap itself through switch 2 and leg 2, which starts once the
previous tap has fallen to the trip of pullup 1. The loads are MOS capacitors on x and on the tap.
A threshold mismatch in any of these devices moves the spacing, and this report ranks the stage's
device groups by how much of its spread each one causes.

## Method

The bench is the schematic line of `netlist/vcdl.spice` and `netlist/vcdl_stage.spice` with the
deck of `imatun.vcdl.line`, measured in the third frame after two settled ones. Its largest time
step is 20 ps instead of the taps bench's 150 ps, so that the step noise on a spacing
stays well under the changes measured here. vline is first searched with `imatun.vcdl.search`
until the eighth tap lies within 0.2 % of the frame after tap0 without any mismatch, and is then
held at that value in every run. A mismatch run is never locked again, because the loop would only
take out the line's total delay, while the sign-off row judges each spacing on its own.

One run per group raises |Vth| of one device of the group by the kit's one sigma (delvto up for an
nfet and down for a pfet), added in the control block to the delvto that the corner already gives.
The change of the stage's spacing is read on both edges, and the group's share is the larger of the
two times sqrt(n) for its n fingers. Every change in the table is scaled by sqrt(n) and keeps its
sign. The same runs give the change of the spacing before the stage's own (through the load its
input gates present to the previous tap) and of the one after it (through the ramp it hands on).

Most groups act on one edge only, so the shares are summed in quadrature edge by edge, each sum
over every group's change on that edge. The larger-edge shares rank the groups, but their sum
would add both edges' groups into one spacing. Each edge's sum is set beside the sample sigma
(n - 1) of the same spacing on that edge over fixed seeds of the kit's own mismatch model
(MC_MM_SWITCH = 1) at the same vline, and the two must agree within 25 %. Over n seeds the sample
sigma is itself uncertain by about 1 / sqrt(2 (n - 1)), 16 % at 20 seeds, and every corner draws
the same seeds, so the corners' ratios tend to move together.

Note that the Monte Carlo draw holds the mismatch of every stage of the line, the replica and the
dummy included. The spacing's sigma therefore also holds the neighbouring stages' shares, through
the load the next stage presents to the tap and through the input ramp from the previous stage,
while the quadrature sum holds the stage's own groups only. Because the stages are identical, the
stage's own effects on the spacings before and after its own stand in for its neighbours' effects
on its spacing, and the sum with them is given as well where the stage has a spacing on each side.

## stage 4 at tt

Made by `python -m imatun.vcdl.mismatch --corner tt --stage 4 --seeds 20` at commit 888b502 with uncommitted changes.

The corner is tt at 27 C, with VDD at 1.2 V. The search locked vline at 0.755469 V, where the last
tap lies 19.9671 ns after tap0. Without a shift, spacing 4 (tap3 to tap4) is 2.4959 ns on the rising
edge and 2.4936 ns on the falling edge. The kit's slopes are 5.456 mV um (nfet_01v8_lvt) and 10.890
mV um (pfet_01v8_lvt).

| group | device, W/L (um) | fingers | one sigma (mV) | spacing 4, rise (ps) | spacing 4, fall (ps) | share (ps) | edge | spacing 3 (ps) | spacing 5 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| pullup1 | pfet 9.27/0.5 | 1 | 5.06 | -2.20 | +14.44 | 14.44 | fall | -2.13 (fall) | -0.03 (rise) |
| pullup2 | pfet 9.27/0.5 | 1 | 5.06 | +12.30 | -2.89 | 12.30 | rise | +0.01 (fall) | -0.06 (rise) |
| switch2 | nfet 2/0.15 | 1 | 9.96 | -2.23 | +12.12 | 12.12 | fall | +0.00 (fall) | -0.93 (fall) |
| switch1 | nfet 2/0.15 | 1 | 9.96 | +11.45 | -2.03 | 11.45 | rise | -0.21 (fall) | -0.15 (rise) |
| leg1 | nfet 7.45/4 | 1 | 1.00 | +11.16 | -0.07 | 11.16 | rise | -0.02 (fall) | +0.39 (rise) |
| leg2 | nfet 7.45/4 | 1 | 1.00 | -0.01 | +9.46 | 9.46 | fall | +0.00 (fall) | +2.10 (fall) |
| load1 | nfet 6/1.5 | 1 | 1.82 | -1.02 | -0.71 | 1.02 | rise | +0.01 (fall) | -0.13 (rise) |
| load2 | nfet 6/1.5 | 1 | 1.82 | -0.82 | -0.65 | 0.82 | rise | +0.00 (fall) | -0.51 (fall) |

The last two columns give the change of the spacing before and after spacing 4 on the edge that
moved more, and none where the line has no such spacing.

| edge | quadrature sum (ps) | with the neighbours (ps) | Monte Carlo sigma (ps) | Monte Carlo mean (ns) | ratio | within 25 % |
|---|---|---|---|---|---|---|
| rise | 20.5 | 20.5 | 19.2 | 2.4921 | 1.065 | yes |
| fall | 21.4 | 21.6 | 17.8 | 2.4961 | 1.204 | yes |

The quadrature sum agrees with the Monte Carlo sigma within 25 % on both edges. The Monte Carlo
takes seeds 1 to 20. The 36 ngspice runs (8 for the search, 8 shifts and 20 seeds) took 40 s on 4
workers and 98 s of CPU. The largest settle of any run against the frame before was 0.0007 %.

## stage 4 at ss_hot

Made by `python -m imatun.vcdl.mismatch --corner ss_hot --stage 4 --seeds 20` at commit 888b502 with uncommitted changes.

The corner is ss at 85 C, R high and C high, with VDD at 1.2 V. The search locked vline at 0.789609
V, where the last tap lies 19.9827 ns after tap0. Without a shift, spacing 4 (tap3 to tap4) is
2.4978 ns on the rising edge and 2.4938 ns on the falling edge. The kit's slopes are 5.456 mV um
(nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | fingers | one sigma (mV) | spacing 4, rise (ps) | spacing 4, fall (ps) | share (ps) | edge | spacing 3 (ps) | spacing 5 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| switch2 | nfet 2/0.15 | 1 | 9.96 | -2.03 | +16.71 | 16.71 | fall | +0.00 (fall) | -0.77 (fall) |
| switch1 | nfet 2/0.15 | 1 | 9.96 | +16.21 | -1.82 | 16.21 | rise | -0.20 (fall) | -0.18 (rise) |
| pullup1 | pfet 9.27/0.5 | 1 | 5.06 | -2.02 | +14.85 | 14.85 | fall | -2.12 (fall) | +0.06 (fall) |
| pullup2 | pfet 9.27/0.5 | 1 | 5.06 | +12.52 | -2.69 | 12.52 | rise | +0.01 (fall) | +0.23 (rise) |
| leg1 | nfet 7.45/4 | 1 | 1.00 | +8.45 | -0.09 | 8.45 | rise | -0.02 (fall) | +0.41 (rise) |
| leg2 | nfet 7.45/4 | 1 | 1.00 | -0.02 | +7.04 | 7.04 | fall | -0.00 (rise) | +1.80 (fall) |
| load1 | nfet 6/1.5 | 1 | 1.82 | -1.01 | -0.69 | 1.01 | rise | +0.01 (fall) | -0.13 (rise) |
| load2 | nfet 6/1.5 | 1 | 1.82 | -0.79 | -0.67 | 0.79 | rise | +0.00 (fall) | -0.47 (fall) |

The last two columns give the change of the spacing before and after spacing 4 on the edge that
moved more, and none where the line has no such spacing.

| edge | quadrature sum (ps) | with the neighbours (ps) | Monte Carlo sigma (ps) | Monte Carlo mean (ns) | ratio | within 25 % |
|---|---|---|---|---|---|---|
| rise | 22.4 | 22.4 | 22.4 | 2.4957 | 1.000 | yes |
| fall | 23.7 | 23.9 | 19.8 | 2.4970 | 1.193 | yes |

The quadrature sum agrees with the Monte Carlo sigma within 25 % on both edges. The Monte Carlo
takes seeds 1 to 20. The 37 ngspice runs (9 for the search, 8 shifts and 20 seeds) took 46 s on 4
workers and 103 s of CPU. The largest settle of any run against the frame before was 0.0001 %.

## stage 4 at ff_cold

Made by `python -m imatun.vcdl.mismatch --corner ff_cold --stage 4 --seeds 20` at commit 888b502 with uncommitted changes.

The corner is ff at -40 C, R low and C low, with VDD at 1.2 V. The search locked vline at 0.727617
V, where the last tap lies 20.0355 ns after tap0. Without a shift, spacing 4 (tap3 to tap4) is
2.5044 ns on the rising edge and 2.5038 ns on the falling edge. The kit's slopes are 5.456 mV um
(nfet_01v8_lvt) and 10.890 mV um (pfet_01v8_lvt).

| group | device, W/L (um) | fingers | one sigma (mV) | spacing 4, rise (ps) | spacing 4, fall (ps) | share (ps) | edge | spacing 3 (ps) | spacing 5 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| leg1 | nfet 7.45/4 | 1 | 1.00 | +14.91 | -0.03 | 14.91 | rise | -0.02 (fall) | +0.18 (rise) |
| pullup1 | pfet 9.27/0.5 | 1 | 5.06 | -2.22 | +13.79 | 13.79 | fall | -1.76 (fall) | +0.08 (fall) |
| leg2 | nfet 7.45/4 | 1 | 1.00 | +0.00 | +12.40 | 12.40 | fall | -0.00 (rise) | +2.80 (fall) |
| pullup2 | pfet 9.27/0.5 | 1 | 5.06 | +12.23 | -3.00 | 12.23 | rise | +0.00 (fall) | -0.20 (rise) |
| switch2 | nfet 2/0.15 | 1 | 9.96 | -1.86 | +9.71 | 9.71 | fall | +0.00 (fall) | -0.87 (fall) |
| switch1 | nfet 2/0.15 | 1 | 9.96 | +9.21 | -1.72 | 9.21 | rise | -0.26 (rise) | -0.14 (rise) |
| load1 | nfet 6/1.5 | 1 | 1.82 | -1.11 | -0.72 | 1.11 | rise | +0.00 (fall) | -0.09 (rise) |
| load2 | nfet 6/1.5 | 1 | 1.82 | -0.84 | -0.59 | 0.84 | rise | +0.00 (fall) | -0.60 (fall) |

The last two columns give the change of the spacing before and after spacing 4 on the edge that
moved more, and none where the line has no such spacing.

| edge | quadrature sum (ps) | with the neighbours (ps) | Monte Carlo sigma (ps) | Monte Carlo mean (ns) | ratio | within 25 % |
|---|---|---|---|---|---|---|
| rise | 21.6 | 21.6 | 18.9 | 2.4991 | 1.144 | yes |
| fall | 21.2 | 21.5 | 18.0 | 2.5060 | 1.182 | yes |

The quadrature sum agrees with the Monte Carlo sigma within 25 % on both edges. The Monte Carlo
takes seeds 1 to 20. The 38 ngspice runs (10 for the search, 8 shifts and 20 seeds) took 48 s on 4
workers and 100 s of CPU. The largest settle of any run against the frame before was 0.0039 %.
