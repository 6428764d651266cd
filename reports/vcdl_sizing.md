# vcdl sizing

Made by `imatun size vcdl --taps 8 --frame 20n`.

The line is a replica stage, 8 tap stages and a dummy stage, all `vcdl_stage` with the
same sizes. A stage is two current-starved inverters in series, so each tap spacing holds one
starved fall and one pullup rise on either edge of the frame clock. The
equations take the devices' currents and the node capacitance from DC and 10 MHz AC ngspice runs
at every sizing corner. A Nelder-Mead search then sets the load's length against transients of
the schematic line, and two more transients a corner check the kept sizes near lock.

## Stage

| role | device | W (um) | L (um) | fingers | gate area (um2) |
|---|---|---|---|---|---|
| pullup | pfet_01v8_lvt | 9.27 | 0.5 | 1 | 4.63 |
| switch | nfet_01v8_lvt | 2 | 0.15 | 1 | 0.30 |
| leg | nfet_01v8_lvt | 7.45 | 4 | 1 | 29.80 |
| load | nfet_01v8_lvt | 6 | 1.5 | 1 | 9.00 |

The leg is sized for a 0.8 % sigma of its current at a gm/Id of
8 /V, and the pullup for a 1 % sigma of the delay from its
threshold, which moves the next inverter's trip on a starved ramp. Both use the kit's Pelgrom slopes.

## Control range

The design range of vline is 0.68 V to 0.91 V. The low end is where the leg's gm/Id at tt, 27 C
has fallen to 8 /V; below it the current is steep and its mismatch large. The load is
chosen so that the fastest corner (ff_hot) puts the last tap 15 % above
the 20 ns frame at the low end. The high end is the lowest vline at which the slowest
corner (ss_cold) is 15 % below it by the equations. The taps bench searches
this range.

The equations take a stage's delay as C times a swing over the leg current. The swing runs from
VDD to the next inverter's trip, plus half the further fall that lets the pullup lift its output
to VDD/2. The table gives the last tap's delay after tap0 from these equations.

| corner | C node (fF) | I leg, low (uA) | swing, low (V) | last tap, low (ns) | I leg, high (uA) | swing, high (V) | last tap, high (ns) |
|---|---|---|---|---|---|---|---|
| tt 27 C | 88.2 | 11.83 | 0.630 | 37.59 | 42.99 | 0.855 | 14.03 |
| tt -40 C | 88.8 | 10.44 | 0.716 | 48.76 | 49.09 | 0.950 | 13.75 |
| tt 85 C | 89.3 | 12.75 | 0.554 | 31.01 | 39.71 | 0.772 | 13.89 |
| ss -40 C, R and C high | 89.0 | 7.84 | 0.785 | 71.26 | 41.53 | 1.014 | 17.38 |
| ss 85 C, R and C high | 87.9 | 10.29 | 0.622 | 42.54 | 34.36 | 0.837 | 17.13 |
| ff -40 C, R and C low | 88.8 | 13.57 | 0.650 | 34.06 | 57.55 | 0.891 | 10.99 |
| ff 85 C, R and C low | 92.2 | 15.57 | 0.487 | 23.08 | 45.62 | 0.711 | 11.50 |

## Refinement

Each evaluation simulates the line at both ends of the range at 5 corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot). The search ran
8 evaluations from seed 7 and simulated 7 load lengths.
It kept the refined sizes, a load length of 1.5 um (the equations gave 1.55 um).

| figure | aim (ns) | equations' sizes (ns) | kept sizes (ns) |
|---|---|---|---|
| low end, fastest corner (ns) | 23.000 | 23.683 | 23.020 |
| high end, slowest corner (ns) | at most 17.391 | 15.248 | 14.834 |

The low end clears the frame by 15.1 % and the high end by 25.8 %.

## Near lock

At each corner the line runs at the vline that the equations, scaled to the kept sizes' two ends,
give for lock, and again one secant step on. The table gives the second run. Its figures come from
the third frame, after two whole ones, on both edges, and a spacing's error is taken against
2.5 ns. The rise and fall difference is the largest difference between a spacing on the
rising and on the falling edge (design review R8).

| corner | vline (V) | last tap, rising (ns) | spacing min (ns) | spacing max (ns) | worst error (%) | rise and fall difference (ps) | settle (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.7476 | 20.716 | 2.5859 | 2.5912 | 3.65 | 5.3 | 0.0000 |
| ss_cold | 0.7987 | 20.806 | 2.5990 | 2.6026 | 4.10 | 3.6 | 0.0000 |
| ss_hot | 0.7794 | 20.710 | 2.5824 | 2.5899 | 3.60 | 6.5 | 0.0000 |
| ff_cold | 0.7282 | 19.971 | 2.4927 | 2.4985 | 0.29 | 5.7 | 0.0000 |
| ff_hot | 0.7094 | 19.989 | 2.4806 | 2.5008 | 0.78 | 18.1 | 0.0001 |

The taps bench locks the line to 0.2 % of the frame by its own search, so its spacings differ a
little from these.
