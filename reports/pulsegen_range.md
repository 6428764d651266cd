# pulsegen at the load

The whole generator drives 50 ohm in parallel with 1 pF at `out` and at `mono`. The `range` bench
runs codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each from its operating point into periodic
steady state, and gives the narrowest and widest FWHM at `out`, the lowest peak and the largest
impulse count of the six settings over the fifth clock period. The `supply` bench averages the VDD
current over the fifth period at the widest setting and at the narrowest and gives the larger. The
`mono` bench takes the monocycle at `mono` at the narrowest setting over the fifth period.

Made by `python -m imatun.rangereport`, which runs `signoff sim signoff/pulsegen.toml range supply mono` on the
extracted cells and with `--schematic`, at commit 627fb4c with uncommitted changes. The areas are from the last
`signoff run signoff/pulsegen.toml`.

## narrowest FWHM (ns)

Limit: at most 0.5.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.383 | 0.331 | yes |
| ss_cold | 0.358 | 0.303 | yes |
| ss_hot | 0.455 | 0.387 | yes |
| ff_cold | 0.331 | 0.286 | yes |
| ff_hot | 0.360 | 0.308 | yes |
| ss_cold_rclow | 0.318 | 0.219 | yes |

## widest FWHM (ns)

Limit: at least 1.2.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1.708 | 1.748 | yes |
| ss_cold | 1.786 | 1.830 | yes |
| ss_hot | 1.939 | 1.970 | yes |
| ff_cold | 1.530 | 1.567 | yes |
| ff_hot | 1.550 | 1.587 | yes |
| ss_cold_rclow | 1.310 | 1.336 | yes |

## lowest peak (V)

Limit: at least 0.25.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.401 | 0.398 | yes |
| ss_cold | 0.355 | 0.345 | yes |
| ss_hot | 0.363 | 0.357 | yes |
| ff_cold | 0.449 | 0.449 | yes |
| ff_hot | 0.445 | 0.437 | yes |
| ss_cold_rclow | 0.355 | 0.247 | no |

## impulse count

Limit: exactly 1.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 1 | 1 | yes |
| ss_cold | 1 | 1 | yes |
| ss_hot | 1 | 1 | yes |
| ff_cold | 1 | 1 | yes |
| ff_hot | 1 | 1 | yes |
| ss_cold_rclow | 1 | 1 | yes |

## average VDD current (mA)

Limit: at most 0.6.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.314 | 0.321 | yes |
| ss_cold | 0.278 | 0.285 | yes |
| ss_hot | 0.290 | 0.296 | yes |
| ff_cold | 0.352 | 0.360 | yes |
| ff_hot | 0.377 | 0.385 | yes |
| ss_cold_rclow | 0.274 | 0.279 | yes |

## monocycle net area (%)

Limit: at most 10.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 0.0062 | 0.014 | yes |
| ss_cold | 0.00097 | 0.0053 | yes |
| ss_hot | 0.012 | 0.011 | yes |
| ff_cold | 0.003 | 0.0081 | yes |
| ff_hot | 0.0033 | 0.016 | yes |
| ss_cold_rclow | 0.0076 | 0.0018 | yes |

## monocycle 10 dB bandwidth (GHz)

Limit: none.

| corner | schematic | extracted | extracted holds |
|---|---|---|---|
| tt | 2.00 | 2.30 | yes |
| ss_cold | 2.12 | 2.48 | yes |
| ss_hot | 1.69 | 1.97 | yes |
| ff_cold | 2.32 | 2.68 | yes |
| ff_hot | 2.16 | 2.50 | yes |
| ss_cold_rclow | 2.37 | 3.28 | yes |

## Area

| cell | area (um2) |
|---|---|
| pulsegen_bias | 3566 |
| pulsegen_ref | 2366 |
| pulsegen_delay | 1805 |
| pulsegen_nor | 209 |
| pulsegen_driver | 224 |
| pulsegen_shaper | 811 |
| pulsegen | 10420 |

The top cell's area limit is 20000 um2 (met).

## Output stage

The follower was tried against pfet pull-ups at L = 0.35 um with fingers of the follower's width,
each behind three inverters (the pfet needs an odd chain), on the schematic generator with the
shaper and loads, at the narrowest setting. These are the driver sizing's own transients, which
still measure the first clock period after the operating point.

| output stage | output gate area (um2) | peak at ss -40 C, R and C high (V) | peak at ss 85 C, R and C high (V) | peak at ff -40 C, R and C low (V) |
|---|---|---|---|---|
| follower, as sized | 20.3 | 0.356 | 0.364 | 0.450 |
| pfet pull-up of as many fingers | 47.3 | 0.288 | 0.320 | 0.435 |
| pfet pull-up of twice the fingers | 94.5 | 0.494 | 0.544 | 0.705 |

The follower's lowest peak is 0.356 V against the aimed 0.30 V (reached). The pfet pull-up of twice the fingers gives a higher lowest peak, at 4.7 times the follower's gate area. The follower is kept, because it reaches the aim with the smallest output gate, and a larger output gate loads the pre-driver more.

## Wire resistance

The sign-off benches run on the top cell extracted with capacitance only. The narrowest setting
alone was run on both extractions of the top cell, the second with Magic's wire resistance.

| corner | FWHM, C only (ns) | FWHM, R and C (ns) | peak, C only (V) | peak, R and C (V) |
|---|---|---|---|---|
| tt | 0.331 | 0.274 | 0.398 | 0.342 |
| ss_cold | 0.303 | 0.209 | 0.345 | 0.158 |

With wire resistance the lowest peak at ss_cold is 0.158 V against at least 0.25 (0.345 V with capacitance only, which holds), so the capacitance-only sign-off passes a row that the extraction with resistance fails.

